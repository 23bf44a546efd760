# foyer-chrono

foyer-chrono is one pixel channel of a SPAD direct time-of-flight sensor in SKY130 at 1.8 V. It measures the time from the rising edge of the gate EN to the avalanche of its SPAD and delivers it as one 18-bit serial frame. A gated four-stage current-starved ring gives the fine code, T/8, from the eight edges of its four nodes, and a 9-bit LFSR clocked by the ring counts up to 511 coarse periods. The channel is powered down between gates, so every conversion starts from a cold bias and a stopped ring. The technique is the two-segment TDC with a shared low segment of *Infrared ranging technology by using single photon APD array readout integrated circuit* (Wu Jin et al., Infrared and Laser Engineering, 2017), sections 2.1 and 2.2.

```
 SPAD --IN--> aqc --STOP-----------------+------------------------------> logic
 REC, PD ----> aqc                        |                                  ^
                                          v                                  |
 IREF, PD --> bias --VBN,VBP--> fine_core: ring (start cell + 3 starved    CLK0, CLK4
       EN --> bias --VREF-----> inverters), node buffers, 4 samplers --F[3:0]--+
 EN ---------------------------> fine_core                                  |
 PD, SCLK, SLOAD ---------------------------------------------------------> logic --SDO
```

| Block | Source | Content |
|---|---|---|
| aqc | xschem/aqc.sch | active-quench front end: reset NMOS, threshold inverter, NMOS and PMOS quench |
| bias | xschem/bias.sch | mirror from IREF with power-down, supply divider on the VBN diode, start-charge dummies on VBN and VBP, VREF divider |
| fine_core | xschem/fine_core.sch, layout/fine_core.tcl | ring (xschem/ring.sch), node buffers, four double-tail samplers with NOR latches (xschem/sampler.sch); drawn in Magic and simulated extracted |
| logic | rtl/, flow/ | LFSR behind the kit's integrated clock gate, stop synchronisers, W, OVF, EARLY, read-out register; taken through the stock OpenROAD flow with no clock buffer tree |
| channel | spice/channel.spice | the four blocks; the logic is either RTL through d_cosim (spice/logic_cosim.spice) or the routed netlist on kit cells with its wire capacitance (build/flow/chrono_logic.spice, from flow/routed_spice.py) |

## Results

The figures below come from the `signoff run` that `.ci/run` made on a fresh clone of commit ab675c4 with HOME empty (8 cores, 1711 s for the whole of `.ci/run`). fine_core is drawn, so every transistor figure of the channel simulates its extracted netlist (capacitance only) with aqc and bias as schematics, and every kit cell, in the routed logic and in the benches, is simulated from the kit's layout, extracted with capacitance only. fine_core's own configuration ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck and Magic's full rules, LVS matched (157 devices, 13 ports), 642.1 fF of extracted wiring, its lsb row at tt, slow_rc and fast_rc (316.0 to 347.6 ps), and its planted fault caught by LVS. doc/datasheet.md gives the channel as a user sees it, with the plots of the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| lsb (T/8, twenty combinations) | at most 400 ps | 347.6 ps | fast_rc, 85 C, 1.98 V | met, extracted |
| range (511 T, twenty combinations) | at least 1.0 us | 1.179 us | slow, -20 C, 1.98 V | met, extracted |
| startup (period error from period 2) | at most 1% | 0.29% | fast | met, extracted |
| conversion (six start-up conversions) | within 1.5 LSB | 0.10 LSB | fast | met, extracted |
| frame (photon near 750 ns) | within 1.5 LSB | 0.72 LSB | tt | met, extracted |
| active_current (routed logic and its wire) | at most 450 uA | 537.3 uA | tt | **not met**, extracted, pending |
| powerdown_current (routed logic) | at most 5 uA | 3.30 uA | fast | met, extracted |
| dnl (model, ten mismatch draws) | within 0.6 LSB | 0.34 LSB | slow, draw 8, code 7 | met, extracted |
| inl (model, stretch) | within 1.0 LSB | 0.26 LSB | slow_rc, transition 188 | met, extracted |
| agreement (model against transistors) | within 0.5 LSB | 0 LSB | tt | met, extracted |
| logic_bench (1097 frames, RTL and kit-cell netlist) | 0 failures | 0 | Icarus | met |
| logic_reset (RTL and kit-cell netlist) | 0 unknown outputs | 0 | Icarus | met |
| setup_slack (routed, 5% derate) | at least 0 ns | 0.198 ns | ss_n40C_1v60 | met |
| hold_slack (routed, 5% derate) | at least 0 ns | 0.151 ns | ff_n40C_1v95 | met |
| route (detailed router violations) | 0 | 0 | routed block | met |

The project adds rows of its own, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| active_margin (active current with the routed logic) | at most 427 uA | 537.3 uA | tt | **not met**, pending |
| startup_settle (period error from period 2) | at most 0.3% | 0.29% | fast | met |
| startup_drift (time error accumulated over periods 2 to 511) | at most 0.5 LSB | 0.20 LSB | slow | met |
| frame_deep (photon near 750 ns) | within 1.5 LSB | 1.14 LSB | slow | met |
| early_stop (photon 20 ns before EN, frame read) | no hit | no hit | every corner | met |
| pd_clock_edges (clock edges between PD release and EN) | 0 | 0 | every corner | met |
| pd_conversion (the gate after 3 us of power-down) | within 1.5 LSB | 1.17 LSB | slow_rc | met |
| aperture_margin (S0 and S4 against the decoded phase boundaries, routed clock load) | at least 0.5 bin | 1.08 bin | slow | met |
| clock_buffers (on CLK0, CLK4 and the gated clock) | 0 | 0 | routed block | met |
| clock_latency (routed wire from the CLK0 and CLK4 pins to S0 and S4) | at most 25 ps | 0.14 ps | ff_n40C_1v95 | met |
| dnl_typical (model, nominal devices) | within 0.6 LSB | 0.12 LSB | tt | met |
| code_gross (model hits more than 4 LSB from their stop) | 0 | 0 | every corner | met |
| sampler_split (rising against falling flip) | at most 0.1 bin | 0.130 bin | slow | **not met** at tt, slow and slow_rc, pending |
| bin_error (worst bin against T/8, model, ten mismatch draws at tt and at slow) | at most 17% | 32.9% | slow, draw 8 | **not met** in 2 tt and 9 slow draws, pending |

The same run at each corner (the ring's period over both supply and temperature ends; the model's figures and bin_error with nominal devices):

| Corner | period, ns | startup, % | drift, LSB | conversion, LSB | frame, LSB | pd_conversion, LSB | aperture, bin | split, bin | bin_error, % | DNL, LSB | INL, LSB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.454 to 2.643 | 0.016 | 0.011 | 0.10 | 0.72 | 0.09 | 1.73 | 0.101 | 11.0 | 0.12 | 0.12 |
| slow | 2.308 to 2.614 | 0.280 | 0.198 | 0.10 | 1.14 | 0.95 | 1.08 | 0.130 | 12.5 | 0.13 | 0.24 |
| fast | 2.697 to 2.741 | 0.290 | 0.157 | 0.10 | 0.51 | 0.70 | 1.68 | 0.066 | 14.1 | 0.14 | 0.17 |
| slow_rc | 2.339 to 2.748 | 0.290 | 0.155 | 0.10 | 1.11 | 1.17 | 1.15 | 0.124 | 12.5 | 0.13 | 0.26 |
| fast_rc | 2.577 to 2.781 | 0.235 | 0.185 | 0.10 | 0.43 | 0.18 | 1.66 | 0.064 | 14.1 | 0.14 | 0.18 |

The extracted ring period lies between 2.308 ns (slow, -20 C, 1.98 V) and 2.781 ns (fast_rc, 85 C, 1.98 V) over the twenty combinations, inside the window of 2.016 to 3.104 ns that leaves 3% on the LSB and range limits.

A single frame carries the samplers' lead, since there is no offset to remove: the decoded boundaries lead the node crossings by 137 ps at tt and 260 ps at slow, so a lone photon reads 0.3 to 1.3 LSB above its stop code at slow, depending on where it falls in its bin. The frame and pd_conversion figures move between runs as the period moves the photon within its bin (frame at tt read 0.24 LSB in the run of b0b02ba and 0.72 LSB here, with the period 0.07% longer).

### Active current

Bench supply reads 537.3 uA at tt, so the active current misses the specification's limit of 450 uA, and the project's own row at 427 uA is missed with it. Both rows stay in signoff/pending with that figure.

Benches supply and powerdown simulate the routed logic that `make flow` builds, with OpenRCX's capacitance on every net (193 fF in all, 8.4 fF on the gated clock, 1.4 and 2.6 fF on CLK0 and CLK4). Its kit cells, like every kit cell that a bench instantiates, are simulated from the kit's layout, extracted with capacitance only, since the kit's plain cell SPICE has no junction areas and no wiring inside the cells. One ammeter a block gives:

| Block | Active, tt, uA | Power-down, fast, uA |
|---|---|---|
| fine_core | 216.0 | 2.76 |
| logic | 255.7 | 0.016 |
| bias | 55.5 | 0.31 |
| reference (the bench's 10 uA) | 10.1 | in bias |
| aqc | 0.003 | 0.21 |
| total | 537.3 | 3.30 |

The logic runs on every ring period. In a copy of bench supply with one ammeter a logic cell (`signoff sim` at tt, outside CI) its fifteen flops and the clock gate on the ring clocks drew about 245 uA, a flop whose data stands still about 9.3 uA for its clock alone, an LFSR flop about 16 uA and W about 21 uA. With the kit's plain cell SPICE the same deck read 417.0 uA (logic 140.4 uA, CI run of f3fb465). The design note "supply: the kit cells' layout capacitance in the routed logic" gives the split by cell, the three attempts and why the limit is out of reach of this architecture. The earlier steps are in the design notes "supply: the routed logic's wire and the parity tree on the running LFSR" and "fine_core: the copies of the node buffer switched an unused inverter", and the design note "fine_core: where its active current goes" splits fine_core's share by group on its schematic (ring 133.1, node buffers 28.9 and 30.4, clock drivers 22.5 uA, samplers idle).

### Logic and flow

The logic is routed with no buffer on any clock, so S0 and S4 sit on the CLK0 and CLK4 pin nets at most 0.14 ps of wire from the pins, and the counter on the integrated clock gate's output. Bench aperture loads CLK0 and CLK4 with the routed capacitance beyond S0's and S4's own clock pins, from OpenRCX on the routed block, and keeps 1.08 bin at slow. The setup slack at the slow library is 0.198 ns and the hold slack at the fast library 0.151 ns. The OVF flag is registered straight from the compare of the LFSR state, since the seed bit sits on a reset flop and the compare meets setup at the slow library without a pipeline register. EARLY turns a stop that was already high when EN rose into a frame with no hit, and the transistor run with the photon 20 ns before EN reads no hit at every corner.

The crossings report that `make crossings` writes compares the ring's period on fine_core's schematic and on its extracted netlist: the drawn wiring lengthens it by 41 to 66% over the twenty combinations and the crossings, so the stages are sized for the drawn core, and on the schematic alone the range row would miss (0.756 us at slow, -20 C, 1.98 V). The report predates the change to the node buffer copies.

### Samplers and model

The samplers are clocked by a local driver of STOP AND EN and their tiles are shielded from each other. The flip search of bench bins scans one period in 16 runs and bisects each flip in five more, to about 5 ps, and a run that leaves F between the rails at the balance point is bracketed by the decided runs around it. sampler_split is met at fast and fast_rc only (0.101 bin at tt, 0.130 at slow, 0.124 at slow_rc). With nominal devices bin_error is met at every corner (at most 14.1%), but over ten mismatch draws the worst bin is 7.8 to 23.5% off at tt and 15.6 to 32.9% off at slow. The design notes "sampler: late aperture on the drawn core", "layout: sampler decisions pushed one way by coupling in the tile" and "ring: start cell unbalanced on the drawn core" record the attempts, and signoff/pending keeps both rows with their figures.

Bench conversion finds the decoded boundary before period 4 with a short F0 search and places its photons from the decoded start of code 0, so the pair at 3.95 and 4.05 periods read codes 31 and 32 (periods 3 and 4) at every corner, and all six read 10, 31, 32, 61, 83 and 126. Bench agreement places the same six stops on the model's bins at tt, runs them on transistors and gave the model's codes for the measured STOP times exactly (error 0 LSB).

The model's DNL at slow over the ten draws lies between 0.16 and 0.34 LSB, and in seven draws the worst code lies in the first period (codes 3 to 8), whose period is about 1% longer than the settled one. The INL stays within 0.40 LSB over the draws, and no hit lands more than 4 LSB from its stop. At slow the decoded start of code 0 lies up to 82 ps before EN's rise in some draws (9 ps with nominal devices), and stops there read EARLY, so the first code loses that part of its width. The jitter estimate from .noise puts the ring's period error at 1027 to 1349 ppm rms over a gate, 4.2 to 5.5 LSB rms by period 511, almost all of it the flicker noise of the VBN diode (design note "model: ring period noise from the flicker noise of the bias"). It is an estimate, since ngspice has no periodic noise analysis, and the specification sets no limit on it.

CI took 1711 s on 8 cores in that run, with nothing else running on the machine; the wall time moves by several minutes between runs on this machine (1858 s for the same figures on commit c7b5c59 while simulations outside CI shared the machine). The CPU time summed per bench was: model 3237 s (25 runs), ring 1870 s (20 runs), conversion 1474 s, startup 1322 s, supply 749 s, frame 626 s, pdcycle 516 s, aperture 480 s, bins 317 s, agreement 283 s, early 194 s, logic 16 s and powerdown 7 s, and the ring-stage fault's model run 124 s.

## Using it

The tools come with the machine image: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Verilator, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command. Python needs pytest, NumPy and, for the plots, matplotlib.

One conversion at typical, decoded from the shifted-out frame (the figures `code`, `period` and `phase` are the decoded frame, `error_lsb` its error against the measured stop time):

    make conversion

The model at one corner, with its DNL, INL, bin widths and jitter estimate (about two to three CPU minutes):

    signoff sim signoff/foyer_chrono.toml model --corner slow --samples 0

The whole check, which is also what CI runs through `.ci/run`:

    make check

`make flow` takes the logic through the stock OpenROAD flow (platform sky130hd, slow and fast libraries, 5% derate, CLK0 and CLK4 at 2.30 ns, SCLK at 10 ns) into build/flow, in about a minute, and writes the routed load of CLK0 and CLK4 that bench aperture simulates and the routed cells with the wire capacitance of every net (build/flow/chrono_logic.spice) that benches supply and powerdown simulate. The flow's clock tree builder is handed every clock net to skip (flow/no_tree.tcl), so S0, S4 and the clock gate sit on the CLK0 and CLK4 pin nets and the counter on the gate's output, with no buffer. `make logic-bench` runs the logic's testbench and reset test in Icarus on the RTL and on its kit-cell netlist.

`make layout` draws fine_core into build/layout/fine_core.gds from layout/fine_core.tcl, which places the kit's device generators and wires them, and `make layout-png` renders doc/layout.png. After `make check`, `make plots` draws the datasheet's plots into doc/ from the runs in build/signoff. The block benches of aqc and the sampler run by hand with `make blocks`, at tt, slow and fast. `make -j4 crossings` runs the aqc and sampler benches and bench ring once at the crossings that the sign-off corners leave out, runs bench ring on fine_core's schematic and on its extracted netlist at the lsb row's twenty combinations and at the crossings, and writes doc/crossings.md; `CROSSINGS_JOBS` (default 4) sets the cores of each of its four runs. The design notes in doc/notes record each design failure met so far, with its cause and fix.

`make check` builds the netlists, the logic and the layout, runs the pytest tests, then `signoff run` on each configuration in signoff/, side by side, and prints their logs when both are done. Only a run that ends in SIGNOFF PASS is signed off. Until then `signoff run` ends in SIGNOFF OPEN, and every row or part that is not met or not built yet is listed with its reason in signoff/pending, which CI prints.

## Frame

| Bits | Content |
|---|---|
| 17 | start marker, 1 |
| 16 | HIT (S0D and S4D and not EARLY) |
| 15 | OVF |
| 14 | W, parity of the CLK4 edges counted |
| 13:5 | L[8:0] |
| 4:1 | F[3:0], sampled levels of N3 to N0 |
| 0 | odd parity over bits 17:1 |

`chrono/decoder.py` turns a frame into the period k, the phase and the code 8k + phase, corrects bubbles in the fine code, and rejects a frame of the wrong length, without its marker or with a parity error.

The count c is the LFSR's index, plus 511 with OVF. For a stop in period k and phase p:

| F[3] | Phases | Period |
|---|---|---|
| 0 | 3 to 6 | k = c - 2 |
| 1 | 7, 0, 1, 2 | m = c if c and W have equal parity, else c - 1, and k = m - 1 - [p >= 4] |

S0 and S4 may then sample anywhere from 1 bin before to 3 bins after the N0 edge that clocks them. Bench aperture measures where they do on the kit's flop.

## Model

chrono/model.py is the channel's timing model. Bench model characterises bias and fine_core (extracted) at the corner and mismatch sample that signoff gives, through three block runs, and feeds the model:

| Parameter | Block run |
|---|---|
| the eight flips of one period, as fractions of the period from N0's rise | flip search of bench bins: a scan of one period, then a bisection of each flip |
| S0's and S4's flips on kit flops with the routed clock load | the same runs |
| undecided window and regeneration time constant of the samplers | the same runs |
| the first N0 rise after EN and periods 1 to 80 against the settled period | benches/trajectory.sp: PD release, EN 300 ns later; later periods are taken as settled |
| edge walk and period error (estimates) | benches/noise.sp: .noise of one stage at its trip point and of the starving currents on the bias |

The model places stops on an even grid of 2,000 a code with one seeded offset, four codes beyond codes 0 and 4087 at each end, builds the frame that the logic holds for each stop (the logic's reference model), decodes every distinct frame once with chrono/decoder.py, and takes code-density DNL and INL over the 4088 codes. Jitter moves every stop at random and leaves the expected count of each code unchanged, so the code density is taken without it and the jitter estimate is printed on its own. `model.code_at` gives the code of one stop, which bench agreement compares with the transistors.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | channel and the logic's d_cosim view |
| rtl/ | SystemVerilog, one module a file, and the d_cosim wrapper |
| benches/ | ngspice decks, the SPAD bench model and the post-processing of the benches |
| chrono/ | decoder, reference model of the logic and its test vectors, the channel's timing model and the reading of its block runs, waveform measurements |
| flow/ | OpenROAD flow configuration, constraints and the hook that keeps the clock tree out, the flow bench, and the synthesis script and SPICE converter of the transistor benches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, the logic testbench and reset test, and the planted faults |
| layout/ | Magic script of fine_core and its plot |
| doc/ | design review, design notes, crossings report, layout plot |
