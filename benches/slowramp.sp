* taut_rail reset held on 10 ms supply ramps up and down

.include ../spice/taut_rail.spice
.include sequencer_load.spice

rsupply supply vdd 2
vground vss 0 0
xdut vdd vss vcore pd trim3 trim2 trim1 trim0 clk rst_n valid taut_rail
xload_rst_n rst_n vss cparasitic C=10f
xload_valid valid vss cparasitic C=10f

rtie_trim3 trim3 vss 10k
rtie_trim2 trim2 vss 10k
rtie_trim1 trim1 vss 10k
rtie_trim0 trim0 vss 10k

* up in 10 ms, trip points at 0.5 mV/us (falling from above the rising one,
* then rising from below), and down in 10 ms from 11.9 ms
vsupply supply 0 pwl(0 0 10m {vdd} 10.006m 3.05 10.016m 3.05 10.716m 2.70 10.726m 2.70
+ 11.426m 3.05 11.432m {vdd} 11.9m {vdd} 21.9m 0 22m 0)
vpd pd 0 0
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(vdd) v(rst_n) v(xdut.vdd_ok)
tran 1u 22m 0 1u

meas tran falling_trip_v find v(vdd) when v(xdut.vdd_ok)=1.0 fall=1 td=10.016m
meas tran rising_trip_v find v(vdd) when v(xdut.vdd_ok)=1.0 rise=1 td=10.716m

* up from 0.9 V to the rising trip point, which the slow ramp reads about
* 1.5 mV high from the comparator's lag, so the window stops 5 mV short
let up_end_v = rising_trip_v - 0.005
meas tran up_start when v(vdd)=0.9 rise=1
meas tran up_end when v(vdd)=$&up_end_v rise=1
meas tran up_reset_max_v max v(rst_n) from=$&up_start to=$&up_end

* down from 5 us after the falling trip point to 0.9 V
meas tran down_trip when v(vdd)=$&falling_trip_v fall=1 td=11.9m
let down_start = down_trip + 5u
meas tran down_end when v(vdd)=0.9 fall=1 td=11.9m
meas tran down_reset_max_v max v(rst_n) from=$&down_start to=$&down_end

let reset_max_v = up_reset_max_v
if down_reset_max_v > reset_max_v
  let reset_max_v = down_reset_max_v
end
print reset_max_v
.endc
.end
