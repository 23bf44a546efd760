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
       bench with stops in the last two periods is not built yet (pending).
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
     - Decoder test test_coarse_boundary_with_apertures holds the decoder to
       apertures within 0.9 bin. Row conversion places photons on both sides
       of a coarse boundary. The aperture measurement, the flow and the model
       are not built yet (pending).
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
     - RTL in rtl/chrono_logic.sv. The logic bench case with EN cut near
       every phase is not built yet (pending).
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
