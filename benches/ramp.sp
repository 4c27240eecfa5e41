* taut_rail reset held on a supply ramp from 0 V

.include ../spice/taut_rail.spice
.include sequencer_load.spice

.param tramp=10u
.csparam ramp_time={tramp}

rsupply supply vdd 2
vground vss 0 0
xdut vdd vss vcore pd trim3 trim2 trim1 trim0 clk rst_n valid taut_rail
xload_rst_n rst_n vss cparasitic C=10f
xload_valid valid vss cparasitic C=10f

rtie_trim3 trim3 vss 10k
rtie_trim2 trim2 vss 10k
rtie_trim1 trim1 vss 10k
rtie_trim0 trim0 vss 10k

* the ramp under test, then the rising trip point from below at 5 mV/us
vsupply supply 0 pwl(0 0 {tramp} {vdd} {tramp+30u} {vdd} {tramp+40u} 2.70 {tramp+50u} 2.70
+ {tramp+120u} 3.05)
vpd pd 0 0
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(vdd) v(rst_n) v(xdut.vdd_ok)
let stop = ramp_time + 120u
* 200 ns steps on both ramps: with 2 us on the 100 us ramp, 60 mV of VDD went
* by in one step while the inverters of the hv side turned on, and ngspice
* stopped in 5 of 8 copies of the deck at ff with VDD at 3.0 V
tran 20n $&stop 0 200n

let approach = ramp_time + 50u
meas tran rising_trip_v find v(vdd) when v(xdut.vdd_ok)=1.0 rise=1 td=$&approach

* the 5 mV/us ramp reads the rising trip point about 15 mV high from the
* comparator's lag, so the window stops 20 mV short of it
let window_end_v = rising_trip_v - 0.02
meas tran window_start when v(vdd)=0.9 rise=1
meas tran window_end when v(vdd)=$&window_end_v rise=1
meas tran reset_max_v max v(rst_n) from=$&window_start to=$&window_end
.endc
.end
