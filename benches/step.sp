* taut_rail supply steps inside 3.0 to 3.6 V at up to 1 V/us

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

* power-up, then from 40 us: 0.6 V in 0.6 us up and down, a staircase of
* 0.2 V in 0.2 us, 0.2 V in 0.33 us back and forth, and 0.6 V in 0.6 us
* back and forth with 1 us between the edges
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 40.6u 3.0
+ 50.6u 3.0 51.2u 3.6 61.2u 3.6 61.8u 3.0
+ 71.8u 3.0 72u 3.2 75u 3.2 75.2u 3.4 78.2u 3.4 78.4u 3.6
+ 81.4u 3.6 81.6u 3.4 84.6u 3.4 84.8u 3.2 87.8u 3.2 88u 3.0
+ 91u 3.0 91.33u 3.2 92.33u 3.2 92.66u 3.0 93.66u 3.0 93.99u 3.2 94.99u 3.2 95.32u 3.0
+ 96.32u 3.0 96.92u 3.6 97.92u 3.6 98.52u 3.0 115u 3.0)
vpd pd 0 0
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(vcore) v(rst_n) v(xdut.vref)
tran 10n 115u 0 100n
let half = v(vcore)[0] / 2

meas tran released find v(rst_n) at=39.9u
if released < half
  echo "Error: rst_n is still low when the steps begin"
end

* falls of rst_n through half vcore, one sample to the next, from 40 us
let high = v(rst_n) gt half
let last = length(high) - 1
let previous = last - 1
let falls = (high[1,$&last] lt high[0,$&previous]) * (time[1,$&last] gt 40u)
let resets = mean(falls) * length(falls)
print resets

meas tran vref_before find v(xdut.vref) at=39.9u
meas tran vref_highest max v(xdut.vref) from=40u to=115u
meas tran vref_lowest min v(xdut.vref) from=40u to=115u
let vref_excursion_mv = 1e3 * (vref_highest - vref_before)
if vref_before - vref_lowest > vref_highest - vref_before
  let vref_excursion_mv = 1e3 * (vref_before - vref_lowest)
end
print vref_excursion_mv
.endc
.end
