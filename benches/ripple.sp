* taut_rail shift of the falling trip point under 1 MHz supply ripple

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

.param top=3.1 bottom=2.75 amplitude=0

* the falling trip point at 5 mV/us from above the rising one, first plain,
* then again with 100 mV peak to peak of ripple from 46 us over a narrower span
* around it; both approaches have the same slope, so the comparator's lag
* cancels in the shift
vramp ramp 0 pwl(0 0 10u {vdd} 40u {vdd} 46u {top} 56u {top} {56u+(top-bottom)/5e3} {bottom})
vripple supply ramp sin(0 {amplitude} 1meg 46u)
vpd pd 0 0
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(ramp) v(xdut.vdd_ok)
* 200 ns steps through the power-up: at 500 ns ngspice stopped at VDD near
* 0.55 V in 7 of 12 ramps at ss_cold
tran 10n 126u 0 200n
meas tran plain_trip_v find v(ramp) when v(xdut.vdd_ok)=1.0 fall=1 td=56u

let top = plain_trip_v + 0.15
let bottom = plain_trip_v - 0.03
let stop = 56u + (top - bottom) / 5e3
alterparam top=$&top
alterparam bottom=$&bottom
alterparam amplitude=0.05
reset
tran 10n $&stop 0 100n
meas tran ripple_trip_v find v(ramp) when v(xdut.vdd_ok)=1.0 fall=1 td=56u
let shift_mv = 1e3 * (ripple_trip_v - tran1.plain_trip_v)
print shift_mv
.endc
.end
