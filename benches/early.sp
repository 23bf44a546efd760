early: a photon 20 ns before EN rises, read out; the frame must carry no hit
.option num_threads=1 klu

* The gate is 50 ns rather than a full range. The frame is fixed once S0D and
* S4D are set, two edges of their own clocks after EN, and 50 ns holds at least
* 15 periods at the 3.2 ns limit, so a longer gate adds run time and nothing else.
.param tpd=10n trec=20n ten=310n tph=290n tenoff=360n tload=380n tpdon=570n

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/logic_cosim.spice
.include $ROOT/benches/frame_sources.spice
xchan in rec pd en iref sclk sload sdo vdd 0 channel

.save v(en) v(xchan.stop) v(sdo)

.control
set wr_singlescale
set wr_vecnames
tran 10p 580n 0 20p
wrdata early_waves.txt v(en) v(xchan.stop) v(sdo)
rusage time
.endc
.end
