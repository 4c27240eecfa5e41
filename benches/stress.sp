* taut_rail HBT stress over power-up, power-down and brown-out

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

.param tramp=10u events=1

* power-up in 10 us, pd from 40 to 55 us, brown-out to 2.0 V from 80 to 91 us
* and supply off from 110 to 120 us; then, in a second run, power-up in 100 us
vsupply supply 0 pwl(0 0 {tramp} {vdd} {tramp+70u} {vdd} {tramp+71u} {vdd-events*(vdd-2.0)}
+ {tramp+80u} {vdd-events*(vdd-2.0)} {tramp+81u} {vdd} {tramp+100u} {vdd}
+ {tramp+110u} {vdd*(1-events)} {tramp+120u} {vdd*(1-events)})
vpd pd_source 0 pwl(0 0 40u 0 40.01u {vdd*events} 55u {vdd*events} 55.01u 0)
rpd pd_source pd 1k
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(xdut.xbandgap.ca) v(xdut.xbandgap.cb) v(xdut.xbandgap.etail) v(xdut.xbandgap.eb) v(xdut.xbandgap.base)
tran 20n 130u 0 200n
let vce_events = vecmax(v(xdut.xbandgap.ca) - v(xdut.xbandgap.etail))
let vce_b = vecmax(v(xdut.xbandgap.cb) - v(xdut.xbandgap.eb))
if vce_b > vce_events
  let vce_events = vce_b
end
let vbc_events = vecmax(v(xdut.xbandgap.base) - v(xdut.xbandgap.ca))
let vbc_b = vecmax(v(xdut.xbandgap.base) - v(xdut.xbandgap.cb))
if vbc_b > vbc_events
  let vbc_events = vbc_b
end

* the slow ramp alone, with a step that follows it
alterparam tramp=100u
alterparam events=0
reset
tran 20n 130u 0 1u
let hbt_vce_max_v = vecmax(v(xdut.xbandgap.ca) - v(xdut.xbandgap.etail))
let vce_b = vecmax(v(xdut.xbandgap.cb) - v(xdut.xbandgap.eb))
if vce_b > hbt_vce_max_v
  let hbt_vce_max_v = vce_b
end
if tran1.vce_events > hbt_vce_max_v
  let hbt_vce_max_v = tran1.vce_events
end
let hbt_vbc_max_v = vecmax(v(xdut.xbandgap.base) - v(xdut.xbandgap.ca))
let vbc_b = vecmax(v(xdut.xbandgap.base) - v(xdut.xbandgap.cb))
if vbc_b > hbt_vbc_max_v
  let hbt_vbc_max_v = vbc_b
end
if tran1.vbc_events > hbt_vbc_max_v
  let hbt_vbc_max_v = tran1.vbc_events
end
print hbt_vce_max_v hbt_vbc_max_v
.endc
.end
