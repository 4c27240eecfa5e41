* taut_rail bandgap loop gain at the sense pin, and the step response

* the loop is broken between vref and sense, which every feedback path of the
* bandgap passes (divider, cascode replica); double injection is exact there
* whatever the impedances on either side: T = (Tv Ti - 1) / (Tv + Ti + 2)
vsupply supply 0 {vdd}
rsupply supply vdd 2
vpd pd_source 0 0
rpd pd_source pd 1k
xbias vdd 0 pd ib_cmp ib_bg bias
xbandgap vdd 0 pd ib_bg vref loop_load ready bandgap
* the comparator's input gate, 14 fF in power-down, stands in for sense_core:
* powered down, its stack nodes float and Newton fails at ss_cold, and after the
* transient operating point that ngspice falls back on the HBTs' small-signal
* model is wrong (a lone npn13G2 loses 10% of its gm) and this loop reads 180
* degrees; powered up, the operating point fails at ff_cold
xcomparator_gate vref 0 cparasitic C=14f

* the powered-up state as a start for the operating point, which gmin and
* source stepping miss at ff_cold without it
.nodeset v(vref)=1.2 v(loop_load)=1.2 v(xbandgap.base)=1.03 v(xbandgap.drive)=2.1
.nodeset v(xbandgap.dm)={vdd-1} v(xbandgap.kick)={vdd} v(xbandgap.vcas)=2.3
.nodeset v(xbandgap.dly)={vdd} v(ready)={vdd} v(xbandgap.hq)={vdd}
xwire_vref vref 0 cparasitic C=25f
xwire_ib_cmp ib_cmp 0 cparasitic C=15f
xwire_ib_bg ib_bg 0 cparasitic C=15f

* series probe carries a 2 mV step at 20 us for the transient
vprobe loop_load vref dc 0 ac 1 pulse(0 2m 20u 20n 20n 1 2)
iprobe 0 vref dc 0 ac 0

.control
op
let vref_op = v(vref)
let kick_op = v(xbandgap.kick)
echo "op_vref_v = $&vref_op"
* a wrong operating point reads no margin rather than a false one
if abs(vref_op - 1.2) < 0.06
  ac dec 40 10 1g
  let voltage_loop = -v(vref) / v(loop_load)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let current_loop = (1 + i(vprobe)) / (-i(vprobe))
  let loop = (ac1.voltage_loop * current_loop - 1) / (ac1.voltage_loop + current_loop + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac low_gain_db find loop_db at=10
  meas ac low_phase_deg find loop_phase at=10
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_phase_deg find loop_phase when loop_db=0 fall=1
  if abs(low_phase_deg) < 30
    let phase_margin = 180 + crossover_phase_deg
    let crossover_khz = crossover_hz / 1e3
    echo "low_gain_db = $&low_gain_db"
    echo "crossover_khz = $&crossover_khz"
    echo "phase_margin_deg = $&phase_margin"
  end
  alter iprobe acmag = 0
  tran 10n 60u 0 20n
  meas tran before find v(vref) at=19.9u
  meas tran after find v(vref) at=59u
  meas tran lowest min v(vref) from=20u to=59u
  let overshoot = 100 * (after - lowest) / (before - after)
  echo "step_overshoot_pct = $&overshoot"
end
.endc
.end
