* level shifter power-on clear on vcore ramps of 10 us and 1 ms, vdd up

.param ramp=10u

* vdd side up, release inputs high
vsupply supply 0 {vdd}
rsupply supply vdd 2
rvdd_ok vdd vdd_ok 10k
rready vdd ready 10k

* core rail from 0 V
vcore_source core_source 0 pwl(0 0 {ramp} {vcore})
rcore core_source vcore 1

xdut vdd 0 vcore vdd_ok ready rst_n level_shifter

.save v(vcore) v(rst_n)

.control
* the last rise of rst_n counts, because below about 0.1 V it drifts above half
* of vcore before any device can hold it
tran 10n 20u 0 20n
meas tran release_10us_time when v(rst_n)=v(vcore)/2 rise=last
meas tran release_10us_v find v(vcore) at=release_10us_time
set fast = $&release_10us_v

alterparam ramp=1m
reset
tran 1u 1.05m 0 1u
meas tran release_1ms_time when v(rst_n)=v(vcore)/2 rise=last
meas tran release_1ms_v find v(vcore) at=release_1ms_time

let fast = $fast
let release_v = fast * (fast lt release_1ms_v) + release_1ms_v * (fast ge release_1ms_v)
echo "release_10us_v = $&fast"
echo "release_1ms_v = $&release_1ms_v"
echo "release_v = $&release_v"
.endc

.end
