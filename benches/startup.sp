* taut_rail start-up of the bias and the bandgap from their zero-current state

.include sequencer_load.spice

.param tramp=10u release=30u pd_high=1
* slow_ramp=0 leaves out the 100 us ramp, which only the error at ready uses
.param slow_ramp=1
.csparam slow_ramp_run={slow_ramp}

* the blocks wired as in taut_rail, with ammeters in the bias lines
rsupply supply vdd 2
vground vss 0 0
xbias vdd vss pd ib_cmp_out ib_bg_out bias
vmeter_cmp ib_cmp_out ib_cmp 0
vmeter_bg ib_bg_out ib_bg 0
xbandgap vdd vss pd ib_bg vref vref ready bandgap
xsense vdd vss pd ready trim3 trim2 trim1 trim0 vref ib_cmp vdd_ok sense_core
xshift vdd vss vcore vdd_ok ready pd rst_n level_shifter
xsequencer vcore vss clk rst_n valid wakeup_sequencer
xwire_vref vref vss cparasitic C=25f
xwire_ready ready vss cparasitic C=20f
xwire_vdd_ok vdd_ok vss cparasitic C=20f
xwire_rst_n rst_n vss cparasitic C=25f
xwire_ib_cmp ib_cmp vss cparasitic C=15f
xwire_ib_bg ib_bg vss cparasitic C=15f

rtie_trim3 trim3 vss 10k
rtie_trim2 trim2 vss 10k
rtie_trim1 trim1 vss 10k
rtie_trim0 trim0 vss 10k

vsupply supply 0 pwl(0 0 {tramp} {vdd})
vpd pd_source 0 pwl(0 0 {tramp} {vdd*pd_high} {release} {vdd*pd_high} {release+10n} 0)
rpd pd_source pd 1k
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(vdd) v(vref) v(ready) i(vmeter_cmp)

* release of pd at 30 us after a 10 us ramp
tran 10n 80u 0 50n
meas tran vref_final find v(vref) at=80u
meas tran bias_final find i(vmeter_cmp) at=80u
meas tran vdd_final find v(vdd) at=80u
let vref_error = abs(v(vref) / vref_final - 1)
let bias_error = abs(i(vmeter_cmp) / bias_final - 1)
let ready_level = vdd_final / 2
meas tran vref_settled when vref_error=0.01 fall=last
meas tran bias_settled when bias_error=0.05 fall=last
meas tran ready_at when v(ready)=$&ready_level rise=last
meas tran vref_at_ready find v(vref) at=$&ready_at
let release_bandgap_us = (vref_settled - 30u) * 1e6
let release_bias_us = (bias_settled - 30u) * 1e6
let release_error_pct = 100 * (vref_at_ready / vref_final - 1)
let release_ready_us = (ready_at - 30u) * 1e6
print release_bandgap_us release_bias_us release_error_pct release_ready_us

* 10 us ramp with pd low
alterparam pd_high=0
alterparam release=20u
reset
tran 10n 50u 0 50n
meas tran vref_final find v(vref) at=50u
meas tran bias_final find i(vmeter_cmp) at=50u
meas tran vdd_final find v(vdd) at=50u
let vref_error = abs(v(vref) / vref_final - 1)
let bias_error = abs(i(vmeter_cmp) / bias_final - 1)
let ready_level = vdd_final / 2
meas tran vref_settled when vref_error=0.01 fall=last
meas tran bias_settled when bias_error=0.05 fall=last
meas tran ready_at when v(ready)=$&ready_level rise=last
meas tran vref_at_ready find v(vref) at=$&ready_at
let ramp_10us_bandgap_us = vref_settled * 1e6
let ramp_10us_bias_us = bias_settled * 1e6
let ramp_10us_error_pct = 100 * (vref_at_ready / vref_final - 1)
let ramp_10us_ready_us = ready_at * 1e6
print ramp_10us_bandgap_us ramp_10us_bias_us ramp_10us_error_pct ramp_10us_ready_us

* 100 us ramp with pd low; its settling times include the ramp, so only its
* error at ready counts
let ramp_100us_error_pct = 0
if slow_ramp_run > 0
  alterparam tramp=100u
  alterparam release=200u
  reset
  tran 10n 150u 0 50n
  meas tran vref_final find v(vref) at=150u
  meas tran vdd_final find v(vdd) at=150u
  let ready_level = vdd_final / 2
  meas tran ready_at when v(ready)=$&ready_level rise=last
  meas tran vref_at_ready find v(vref) at=$&ready_at
  let ramp_100us_error_pct = 100 * (vref_at_ready / vref_final - 1)
  print ramp_100us_error_pct
end

* the first two cases' results sit in their own plots
let bandgap_us = tran1.release_bandgap_us
if tran2.ramp_10us_bandgap_us > bandgap_us
  let bandgap_us = tran2.ramp_10us_bandgap_us
end
let bias_us = tran1.release_bias_us
if tran2.ramp_10us_bias_us > bias_us
  let bias_us = tran2.ramp_10us_bias_us
end
let vref_error_at_ready_pct = abs(tran1.release_error_pct)
if abs(tran2.ramp_10us_error_pct) > vref_error_at_ready_pct
  let vref_error_at_ready_pct = abs(tran2.ramp_10us_error_pct)
end
if abs(ramp_100us_error_pct) > vref_error_at_ready_pct
  let vref_error_at_ready_pct = abs(ramp_100us_error_pct)
end
let ready_us = tran1.release_ready_us
if tran2.ramp_10us_ready_us > ready_us
  let ready_us = tran2.ramp_10us_ready_us
end
print bandgap_us bias_us vref_error_at_ready_pct ready_us
.endc
.end
