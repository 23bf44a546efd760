powerdown: supply current in power-down with the reference applied, logic on kit cells
.option num_threads=1
.param tpd=10u trec=10.5u ten=11u tph=20u tenoff=12u tload=13u tpdon=14u

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/build/logic/chrono_logic.spice
.include $ROOT/benches/frame_sources.spice

.save i(vsupply)

.control
* The operating point is not the settled power-down state. At fast the current stays near
* 140 uA until about 270 ns and then decays over microseconds, so it is averaged late.
tran 100p 3u 0 1n
meas tran supply_avg avg i(vsupply) from=2u to=3u
let pd_ua = -supply_avg*1e6
print pd_ua
rusage time
.endc
.end
