frame: one photon deep in the range, read out and decoded against the measured stop time
.option num_threads=1 klu
.param tpd=10n trec=20n ten=310n tph=1.06u tenoff=1.11u tload=1.13u tpdon=1.32u

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/logic_cosim.spice
.include $ROOT/benches/frame_sources.spice
xchan in rec pd en iref sclk sload sdo vdd 0 channel

.save v(xchan.xcore.n0) v(en) v(xchan.stop) v(in) v(sdo)

.control
set wr_singlescale
set wr_vecnames
tran 10p 1.33u 0 20p
wrdata frame_waves.txt v(xchan.xcore.n0) v(en) v(xchan.stop) v(in) v(sdo)
rusage time
.endc
.end
