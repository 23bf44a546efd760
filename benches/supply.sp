supply: active current of the whole channel with the logic on kit cells
.option num_threads=1 klu
.param tpd=10n trec=20n ten=310n tph=5u tenoff=600n tload=700n tpdon=900n

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/build/logic/chrono_logic.spice
.include $ROOT/benches/frame_sources.spice

.save i(vsupply) v(en)

.control
tran 10p 570n 0 20p
meas tran supply_avg avg i(vsupply) from=360n to=560n
let active_ua = -supply_avg*1e6
print active_ua
rusage time
.endc
.end
