startup: whole channel, EN 300 ns after PD release, 520 ring periods
.option num_threads=1 klu
.param tpd=10n trec=20n ten=310n tph=5u tenoff=2.25u tload=2.27u tpdon=2.46u

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/logic_cosim.spice
.include $ROOT/benches/frame_sources.spice
xchan in rec pd en iref sclk sload sdo vdd 0 channel

.save v(xchan.xcore.n0) v(en) v(xchan.vbn) v(xchan.vbp) v(xchan.vref)

.control
set wr_singlescale
set wr_vecnames
tran 10p 2.25u 0 20p
wrdata startup_waves.txt v(xchan.xcore.n0) v(en) v(xchan.vbn) v(xchan.vbp) v(xchan.vref)
rusage time
.endc
.end
