Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case that they
showed by hand calculation or a small OpenSTA run. The fixes are part of the
architecture we build. The last column names the run that covers the finding
now, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The ring's start takes channel charge from VBN and VBP (2 to 20 fC a
       starving device). On a plain 1 pF mirror the lines move 1 to 9 mV and
       recover in 10 to 20 ns, so periods 2 to 7 miss the 1% start-up limit.
     - serious
     - A dummy starving device on each line conducts before EN and drops to
       triode at EN, giving back the charge that the ring takes. No feedback
       amplifier is used.
     - Row startup at every corner (bench startup, whole channel). The bench
       also prints vbn_dev_mv and vbp_dev_mv over periods 2 to 7. The ring
       bench prints the same figures on bias and fine_core alone.
   * - R2
     - A starved replica with its input tied to its output is no mid-rail
       threshold. Mismatch moves it by about 30 mV per percent, so alternate
       bins differ by up to 0.6 LSB at fast.
     - serious
     - VREF is VDD/2 from a PD-gated divider of kit poly resistors, with a kit
       MIM capacitor against kickback. Rise and fall slews of the nodes are
       matched.
     - Bench ring prints vref_error_mv at all twelve combinations. The
       model's DNL with mismatch is not built yet (pending).
   * - R3
     - The frame photon near period 400 fell after the end of a gate capped at
       511 T_min, and a stop in the last period before EN falls gets no HIT.
     - serious
     - EN is high for 1.01 to 2.0 us, a stop must come at least two periods
       before EN falls, and OVF keeps counts to 1021. The frame photon is at
       750 ns after EN.
     - Row frame at tt. Decoder tests test_stop_in_last_period_has_no_hit and
       test_overflow_wrap run the reference model of the logic. The logic
       bench plays stops over the last three periods of gates cut at every
       sixteenth of a period into the RTL and its kit-cell netlist.
   * - R4
     - Power-down current reads about 11 uA if IREF is shunted to VSS, because
       the reference is fed from VDD. d_cosim also leaves out the logic's
       leakage.
     - serious
     - In PD the bias parks IREF at VDD through a PMOS switch and opens the
       mirror input. Benches feed IREF from VDD. The current benches simulate
       the synthesised logic on the kit's transistor cells.
     - Row powerdown_current at fast (bench powerdown).
   * - R5
     - The apertures of S0 and S4 are never measured. The routed clock tree
       can move S0's sampling point beyond the 2 bins that the decoder
       tolerates, and no row would see it.
     - serious
     - S0 and S4 sit at their clock roots. Their apertures are to come from
       the routed clock latency and a transistor run of the kit's flop, and go
       into the model and the d_cosim clock delays.
     - Bench aperture bisects the STOP times at which S0 and S4 on the kit's
       flop capture, against the decoded starts of phases 3 and 7, and row
       aperture_margin holds at least 0.5 bin at every corner. Decoder tests
       test_coarse_boundary_with_apertures and test_every_phase_with_apertures
       hold the decoder to apertures from -0.9 to +2.9 bins. Bench flow
       reports the routed latency from each pin to S0 and S4, and bench
       aperture simulates the routed clock load.
   * - R6
     - A power-down fault planted in a VREF replica could not fail its row,
       because the replica is already off in PD.
     - serious
     - The power-down fault removes the IREF park switch, so the mirror
       conducts in PD.
     - Planted fault no_iref_park on row powerdown_current. A run of the
       patched bias read 12.94 uA at fast against the 5 uA limit.
   * - R7
     - EN falling as N3 rises cuts N0's rise, and the runt can advance part of
       L. If it also sets S0, HIT is high on a corrupted count.
     - minor
     - HIT is S0D and S4D, each one full edge after S0 and S4.
     - Logic bench gates with EN cut at every sixteenth of a period, among
       them a 1 ps CLK0 runt, on the RTL and on the kit-cell netlist. A runt
       that advances only part of L exists only on transistors and is not
       simulated.
   * - R8
     - A stuck-high SDO gives 18 ones, which pass an even parity, the marker
       and the length check.
     - minor
     - Bit 0 is odd parity.
     - Decoder test test_rejects_marker_parity_and_stuck_high.
   * - R9
     - A STOP before the first N0 edge reads as phase 7 of period -1, the same
       as a dark count before EN.
     - minor
     - The range starts at the first CLK0 edge. Such a stop decodes to k = -1
       and is flagged as before the range.
     - Decoder test test_stop_before_range.
   * - R10
     - The active-current budget counted the logic at 30 uA. OpenSTA gives
       about 140 uA for 15 flops at 400 MHz, and the ring's crossover adds 25
       to 45 uA.
     - minor
     - The budget is 320 uA against the 450 uA limit, and the supply bench
       runs the logic on transistors.
     - Row active_current at tt (bench supply).

Review of the first cut
-----------------------

The first transistor cut was then run outside its own benches: the ring at
the crossings of the passives' corner with the transistors', power-down
entered from a running gate, the S0 and S4 apertures by bisection with the
kit's flops, and conversions deep in the range. A second reading of the
amended plan added R14 to R17.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R11
     - The idle sampler's tail floated while STOP was low and was pumped by
       its ring node for hundreds of periods, so the node load and the period
       drifted. Period 2 was 0.79% long at slow and the time error reached
       2.6 LSB by period 400.
     - serious
     - Every idle sampler's input pair is held in one defined state with no
       static current.
     - Rows startup_settle (at most 0.3% from period 2) and startup_drift
       (at most 0.5 LSB accumulated over periods 2 to 511) on bench startup,
       and row frame_deep (one photon near 750 ns) at the four corners other
       than tt.
   * - R12
     - At ff, 85 C, 1.98 V with res and cap high the LSB was 401.9 ps,
       because the poly-resistor branch of the bias set part of the stage
       current and its corner moved the period by 13%.
     - serious
     - The lone resistor is a divider of seven unit poly resistors whose
       Thevenin voltage sits near VBN, so the resistor's corner only scales
       the supply slope of the diode current. Every corner keeps 3% margin
       on lsb and range.
     - Rows lsb and range at all five corners, each at both supply and
       temperature ends, and make crossings (doc/crossings.md).
   * - R13
     - At slow the NMOS sampler pair was barely on at VREF = 0.81 V, so F0
       flipped 457 ps before a rising crossing but 172 ps before a falling
       one. Alternate bins were about 2 and 0 bins wide, and a stop just
       after the decoded start of phase 2 read one period early.
     - serious
     - A double-tail sampler with a low-threshold input pair, whose latch
       draws no current through the pair, so that rising and falling nodes
       flip at the same instant within 0.1 bin. On the drawn core the
       samplers are clocked by a local driver of STOP AND EN, their tiles
       are shielded from each other, and the starving devices are trimmed
       for equal bins.
     - Row sampler_split on bench bins at every corner, and row bin_error
       with ten mismatch draws at tt and slow. The split holds at tt, fast
       and fast_rc and misses at slow, where the drawn sampler regenerates
       too slowly, and bin_error holds with nominal devices but misses over
       the mismatch draws, so both are pending.
   * - R14
     - With the count selected on F[2], S4 with 150 ps of routing kept only
       0.57 bin to the start of phase 6 at slow, which left the sampler about
       20 ps of delay.
     - serious
     - The decoder selects the count on F[3]. The count serves phases 3 to 6
       and W the rest, so apertures from -1 to +3 bins decode correctly.
     - Decoder tests with apertures over the new window and four cases just
       outside it that must decode wrongly. Row aperture_margin.
   * - R15
     - The sampler pair's channel charge comes off a 20 fF ring node that
       its starved source does not restore, splitting rising and falling
       boundaries by about 0.17 bin.
     - serious
     - The input pair is 1 um by 0.15 um, sized for charge.
     - Row sampler_split on bench bins.
   * - R16
     - The period budget's terms added to 18% before any temperature term,
       and a smaller share of resistor current does not help.
     - minor
     - The resistor corner is cancelled by a ratio and the temperature term
       is budgeted beside the supply term.
     - Rows lsb and range at all five corners.
   * - R17
     - The ring rows ran only the three named corners with their own
       passives, so the failing crossing was in no row.
     - serious
     - The corners slow_rc and fast_rc were added, and every row without a
       corner list runs there.
     - Rows lsb, range, startup and conversion at all five corners.
   * - P1
     - Power-down was thought to leave N0 to N3 floating for about 1 ms, so
       that leakage could set them and their recovery after PD could clock
       CLK4 and toggle W before EN, an 8 LSB error with HIT set.
     - not a fault
     - No change. While EN is low the bypass devices short every starving
       device, so the cells are plain inverters that hold the 0101 rest
       state through PD. Nodes float only while PD and EN are both high.
     - Bench pdcycle raises PD during a running gate, drops EN 50 ns later
       inside the power-down, holds PD for 3 us and opens the next gate 300
       ns after PD release. Row pd_clock_edges holds zero CLK0 and CLK4
       edges before EN, and row pd_conversion holds the next conversion
       within 1.5 LSB, at every corner.

Review of the drawn core
------------------------

The channel with fine_core drawn and extracted was run through its CI on a
fresh clone, through fourteen conversions over the whole range at slow and
fast, and through a start-up at slow read period by period. A reading of the
amended plan added R22 to R29, and a run of the logic through the stock
OpenROAD flow with the specification's corners, derate and clocks added R30
to R33.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R18
     - The flip search of bench bins treats a run whose F is still between
       the rails 2 ns after STOP as an error, although a bisection ends on
       the sampler's balance point. sampler_split at slow_rc and bin_error
       in three slow draws got no value.
     - serious
     - An undecided run lies at the flip within the search step, so the flip
       is bracketed by the decided runs around it, and the undecided runs
       and the longest decision time are printed as figures.
     - Benches bins and model: a scan of one period in 16 runs, then five
       bisection steps between the scan runs around each flip. Undecided
       runs are counted (undecided_runs) with the longest decision
       (longest_decision_ps). In the CI runs of 8e7a838 and f3fb465 every
       run gave a value: bins at every corner, and the model at tt and slow
       in all ten mismatch draws. pytest cases with known answers: one
       undecided run between the last early and first late run, every run
       undecided, no decision of one side, an undecided run outside the
       bracket.
   * - R19
     - The STOP driver delays every sampler decision by about 280 ps at
       slow, which leaves S0 131 ps for routed clock latency, while a stock
       clock tree adds far more.
     - serious
     - S0 and S4 take their clocks straight from the CLK0 and CLK4 pins with
       no buffer before them, and the aperture bench loads the pins with the
       routed clock capacitance.
     - Bench flow prints the latency from each pin to S0 and S4 at both
       libraries (row clock_latency). Bench aperture loads CLK0 and CLK4
       with the routed net capacitance that the flow extracts, and row
       aperture_margin holds 0.5 bin with it at every corner. The CI run of
       f3fb465 read 0.07 ps of wire latency and a margin of 0.94 bin at
       slow.
   * - R20
     - The start cell's NAND is not starved, so bin 7 is 16% long at slow
       and 14% short at fast, and with mismatch the worst bin reaches 35 to
       42% of T/8 at slow.
     - serious for margin
     - A start cell starved from the same bias, re-trimmed on the drawn core.
     - None yet. The DNL row is met (0.36 LSB at slow over ten draws in the
       CI run of f3fb465), so the starved start cell was not built; row
       bin_error shows the start cell's share with mismatch and stays
       pending.
   * - R21
     - The active current grew to 433.3 uA, 3.7% under its limit, and no
       breakdown by block shows where.
     - minor
     - The supply bench splits the current by block.
     - Bench supply prints the current of aqc, bias, fine_core and the
       logic and the bench's reference (aqc_ua, bias_ua, core_ua, logic_ua,
       reference_ua). In the CI run of ab675c4: 537.3 uA, of which fine_core
       216.0, logic 255.7, bias 55.5, reference 10.1 and aqc 0.003 uA. The
       datasheet plots the breakdown, and the design note "fine_core: the
       copies of the node buffer switched an unused inverter" splits
       fine_core's share by group.
   * - R22
     - The samplers read the ring d_s after STOP, so every decoded boundary
       lies d_s before its node crossing and code 0 starts before the first
       CLK0 edge. The conversion bench's pair at 3.95 and 4.05 periods both
       decode in period 4.
     - serious
     - Code boundaries are the decoded ones. The conversion bench measures
       the decoded boundary and places its pair around it, and the model
       spans its stops beyond codes 0 and 4087.
     - Bench conversion bisects the STOP time at which F0 flips before the
       crossing that starts period 4, in six short start-up runs, and places
       its photons from the decoded start of code 0. In the CI run of f3fb465 the pair
       decoded to codes 31 and 32 (periods 3 and 4) at every corner. The
       model spans four codes beyond codes 0 and 4087, and at slow its code
       0 starts before EN's rise, so the stops there read EARLY.
   * - R23
     - Independent random stops at 2,000 a code give an INL noise of 0.72
       LSB sigma at mid-range.
     - serious
     - Stops on an even grid with one seeded random offset.
     - Bench model: 2,000 stops a code on an even grid. pytest cases: equal
       bins give DNL and INL within 0.01 LSB of zero, one bin 1.5 times wide
       gives +0.5 and -0.5/7, a linear period drift gives the INL worked by
       hand and its sign. Row inl at every corner in the CI run of f3fb465.
   * - R24
     - The model, its fault, the agreement run and the flow push CI past 30
       minutes unless each run is budgeted.
     - serious
     - bin_error reads the model's figures, each model run keeps to 150 CPU
       s, and the fault aims at a one-corner row.
     - CI wall time on a fresh clone, recorded in the README with the CPU
       time of each bench (1762 s in the CI run of f3fb465). The flip search steps at 20 ps and the
       conversions, the agreement run and pdcycle keep the 20 ps step only
       while the ring runs.
   * - R25
     - The supply bench simulates the synthesised logic without its clock
       buffers or routed wire, which can cost 22 to 36 uA against 16.7 uA of
       headroom.
     - serious
     - The supply, power-down and aperture benches simulate the routed
       clock load.
     - Benches supply and powerdown simulate the routed cells with
       OpenRCX's capacitance on every net (flow/routed_spice.py, checked
       against the flow's clock wire figures by a pytest case), and bench
       aperture lumps the routed clock load. Rows active_current (at most
       450 uA) and active_margin (at most 427 uA) at tt read 537.3 uA in the
       CI run of ab675c4 and are not met (R34), and bench flow prints the
       clock buffers (row clock_buffers, 0) and the wire of CLK0, CLK4 and
       the gated clock (1.4, 2.6 and 8.4 fF).
   * - R26
     - A STOP already high when EN rises fires the samplers with EN, within
       16 ps of N0's first crossing at slow, and the frame read code 0 with
       HIT set.
     - serious
     - EARLY captures STOP on EN's rising edge, and HIT requires it low.
     - Logic bench gates with a stop already high at EN (no hit) and with a
       stop between EN and the first CLK0 edge (before the range). Row
       early_stop at every corner: the whole channel on transistors with
       the photon 20 ns before EN reads no hit (every corner in the CI run
       of 7be3889).
   * - R27
     - A pure bisection never sees a second transition in its bracket.
     - minor
     - Scan the bracket coarsely first and fail on more than one transition.
     - The scan of R18 precedes every bisection, and a scan with two
       transitions fails (pytest case with a known answer).
   * - R28
     - A starved start cell (R20's fix) has no path to a rail in power-down,
       so N0 floats and can clock CLK0 before EN.
     - minor
     - The starved start cell gets the EN-gated bypass of the stages.
     - None yet, since R20's fix is not built and the present start cell's
       NAND has its own path to the rails. Rows pd_clock_edges and
       powerdown_current would cover it.
   * - R29
     - The stages' 1/f noise hardly changes within a gate, so counting it as
       edge jitter understates it at period 511 by up to 64 times.
     - minor
     - Stage noise below about 1 MHz joins the bias term as a period error.
     - Bench model prints the edge walk and the period error separately, both
       labelled as estimates from .noise (design note "model: ring period
       noise from the flicker noise of the bias").
   * - R30
     - The stock clock tree builder put six clkbuf_16 and two delay buffers
       before S0, 1.13 to 1.25 ns at slow, about four bins.
     - serious
     - No buffer tree on any clock. The flow hands every clock net to the
       tree builder as a net to skip, so S0, S4 and the clock gate sit on
       the pin nets and the counter on the clock gate's output.
     - Rows clock_buffers and clock_latency on bench flow, and
       aperture_margin with the routed load at every corner.
   * - R31
     - The latch-and-AND clock gate failed its gating check at slow by
       0.88 ns, so the gated clock could carry a runt where S0 sets.
     - serious
     - The kit's integrated clock gate (sky130_fd_sc_hd__dlclkp).
     - Row setup_slack on bench flow at both libraries (0.18 ns at slow in
       the CI run of 7be3889). Logic bench gates with EN cut at every
       sixteenth of a period, among them a 1 ps CLK0 runt, on the RTL and on
       the kit-cell netlist.
   * - R32
     - The OVF compare from the set flop of the seed failed setup at slow by
       0.44 ns.
     - serious
     - The flow maps the seed bit on a reset flop, and the compare then
       meets setup without a pipeline register.
     - Row setup_slack on bench flow (0.198 ns at slow in the CI run of
       ab675c4). Logic bench gates with counts past the wrap up to 1019
       periods.
   * - R33
     - The stock routed block spent 73% of its 1.28 mW in a clock network of
       19 clkbuf_16 that the supply bench did not simulate.
     - serious
     - No buffer tree (R30).
     - Row clock_buffers on bench flow (0), and rows active_current and
       active_margin on the routed netlist (R34). The first routed run read
       500.8 uA, and the design note "supply: the routed logic's wire and
       the parity tree on the running LFSR" gives the steps that brought it
       down.
   * - R34
     - Extracted kit cells raised bench supply to 552.8 uA at tt.
     - serious
     - Extracted kit cells in every bench. None within this architecture.
     - Rows active_current, active_margin (pending); design note "supply:
       the kit cells' layout capacitance in the routed logic".
