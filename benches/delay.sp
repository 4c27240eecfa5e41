* taut_rail detection delay for a fall from 3.3 V to 2.7 V in 1 us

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

* power-up, the falling trip point at 5 mV/us from above the rising one, a
* return to 3.3 V, and the fall under test at 176 us
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 46u 3.05 56u 3.05 126u 2.70 130u 2.70
+ 136u 3.3 176u 3.3 177u 2.7 190u 2.7)
vpd pd 0 0
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(vdd) v(vcore) v(rst_n) v(xdut.vdd_ok)
tran 10n 190u 0 100n
let half = v(vcore)[0] / 2

meas tran falling_trip_v find v(vdd) when v(xdut.vdd_ok)=1.0 fall=1 td=56u
meas tran held find v(rst_n) at=175u
if held < half
  echo "Error: rst_n is low before the fall, so no delay can be taken"
end

* signed, since rst_n can fall ahead of the crossing when ready drops on the edge
meas tran crossing when v(vdd)=$&falling_trip_v fall=1 td=176u
meas tran asserted when v(rst_n)=$&half fall=1 td=176u
let delay_us = (asserted - crossing) * 1e6
print delay_us
.endc
.end
