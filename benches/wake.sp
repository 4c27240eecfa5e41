* taut_rail wake-up after power-down release

.include ../spice/taut_rail.spice
.include ../spice/sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

rsupply supply vdd 2
vground vss 0 0
xdut vdd vss vcore pd trim3 trim2 trim1 trim0 clk rst_n valid taut_rail
xload_rst_n rst_n vss cparasitic C=10f
xload_valid valid vss cparasitic C=10f

rtie_trim3 trim3 vss 10k
rtie_trim2 trim2 vss 10k
rtie_trim1 trim1 vss 10k
rtie_trim0 trim0 vss 10k

vsupply supply 0 pwl(0 0 10u {vdd})
vpd pd_source 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
rpd pd_source pd 1k
* the core rail comes up with VDD, so the operating point at 0 s holds no
* latch half-powered
vvcore vcore 0 pwl(0 0 5u {vcore})

* the clock starts at pd release, since the sequencer is held in reset before.
* With worst_phase=1 it stays low until rst_n passes half of vcore, and its
* first rising edge comes one period later less 2 ns. Edges while rst_n is low
* change nothing, so this is the phase in which the synchroniser just misses
* an edge.
.param worst_phase=0
.csparam worst_phase_run={worst_phase}
.csparam core_half={vcore/2}
.param clock_start={20.5u + worst_phase}
vclock clock_source 0 pulse(0 {vcore} {clock_start} 5n 5n 495n 1u)
rclock clock_source clk 1k

.control
save v(vcore) v(rst_n) v(valid) v(xdut.vref) v(xdut.xsense.vtap)
if worst_phase_run > 0
  stop when time > 20u
  tran 10n 65u 0 50n
  delete all
  stop when v(rst_n) > $&core_half
  resume
  delete all
  let clock_high = core_half * 2
  let first_edge = time[length(time) - 1] + 1u - 4.5n
  alter @vclock[pulse] = [ 0 $&clock_high $&first_edge 5n 5n 495n 1u ]
  resume
else
  tran 10n 65u 0 50n
end
let half = v(vcore)[length(v(vcore)) - 1] / 2

* settled once vref and the tap are within 0.2% of their final values and rst_n is high
meas tran vref_final find v(xdut.vref) at=65u
meas tran vtap_final find v(xdut.xsense.vtap) at=65u
let vref_error = abs(v(xdut.vref) / vref_final - 1)
let vtap_error = abs(v(xdut.xsense.vtap) / vtap_final - 1)
meas tran vref_settled when vref_error=0.002 fall=last
meas tran vtap_settled when vtap_error=0.002 fall=last
meas tran released when v(rst_n)=$&half rise=1 td=20u
meas tran released_last when v(rst_n)=$&half rise=last
meas tran flagged when v(valid)=$&half rise=1 td=20u

let settled = vref_settled
if vtap_settled > settled
  let settled = vtap_settled
end
if released_last > settled
  let settled = released_last
end
let released_us = (released - 20u) * 1e6
let settled_us = (settled - 20u) * 1e6
let valid_us = (flagged - 20u) * 1e6
let settle_margin_us = (flagged - settled) * 1e6
print released_us settled_us valid_us settle_margin_us

if worst_phase_run > 0
  let valid_late_us = valid_us
  print valid_late_us
end
.endc
.end
