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

* two equal approaches at 2.5 mV/us from above the rising trip point, the
* second with 100 mV peak to peak of ripple from 186 us, so that the lag of
* the comparator cancels in the shift
vramp ramp 0 pwl(0 0 10u {vdd} 40u {vdd} 46u 3.1 56u 3.1 196u 2.75 200u 2.75
+ 206u 3.1 216u 3.1 356u 2.75)
vripple supply ramp sin(0 0.05 1meg 186u)
vpd pd 0 0
vvcore vcore 0 {vcore}
vclk clk 0 0

.save v(ramp) v(xdut.vdd_ok)
.tran 10n 356u 0 100n

.meas tran plain_trip_v find v(ramp) when v(xdut.vdd_ok)=1.0 fall=1 td=56u
.meas tran ripple_trip_v find v(ramp) when v(xdut.vdd_ok)=1.0 fall=1 td=216u
.meas tran shift_mv param='1e3 * (ripple_trip_v - plain_trip_v)'
.end
