* taut_rail supply current, active and in power-down

.include sequencer_load.spice

rsupply supply vdd 2
vground vss 0 0
* the macro's blocks, each on its own meter so that its share of the supply
* shows beside the total; the instances and wire loads are those of taut_rail
vmeter_bias vdd vdd_bias 0
vmeter_bandgap vdd vdd_bandgap 0
vmeter_sense vdd vdd_sense 0
vmeter_shift vdd vdd_shift 0
xbias vdd_bias vss pd ib_cmp ib_bg bias
xbandgap vdd_bandgap vss pd ib_bg vref vref ready bandgap
xsense vdd_sense vss pd ready trim3 trim2 trim1 trim0 vref ib_cmp vdd_ok sense_core
xshift vdd_shift vss vcore vdd_ok ready pd rst_n level_shifter
xsequencer vcore vss clk rst_n valid wakeup_sequencer
xwire_vref vref vss cparasitic C=25f
xwire_ready ready vss cparasitic C=20f
xwire_vdd_ok vdd_ok vss cparasitic C=20f
xwire_rst_n rst_n vss cparasitic C=15f
xwire_clk clk vss cparasitic C=50f
xwire_ib_cmp ib_cmp vss cparasitic C=15f
xwire_ib_bg ib_bg vss cparasitic C=15f
xload_rst_n rst_n vss cparasitic C=10f
xload_valid valid vss cparasitic C=10f

rtie_trim3 trim3 vss 10k
rtie_trim2 trim2 vss 10k
rtie_trim1 trim1 vss 10k
rtie_trim0 trim0 vss 10k

vsupply supply 0 pwl(0 0 10u {vdd})
vpd pd_source 0 pwl(0 0 60u 0 60.01u {vdd})
rpd pd_source pd 1k
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(rst_n) v(vcore) i(vsupply) i(vmeter_bias) i(vmeter_bandgap) i(vmeter_sense) i(vmeter_shift)
tran 20n 120u 0 200n
let half = v(vcore)[0] / 2
meas tran released when v(rst_n)=$&half rise=1
if released > 40u
  echo "Error: rst_n is still low at 40 us, so the active current means nothing"
end
meas tran active avg i(vsupply) from=40u to=60u
meas tran powerdown avg i(vsupply) from=100u to=120u
let active_ua = -1e6 * active
let pd_ua = -1e6 * powerdown
print active_ua pd_ua

* each block's share in power-down
meas tran bias_pd avg i(vmeter_bias) from=100u to=120u
meas tran bandgap_pd avg i(vmeter_bandgap) from=100u to=120u
meas tran sense_pd avg i(vmeter_sense) from=100u to=120u
meas tran shift_pd avg i(vmeter_shift) from=100u to=120u
let pd_bias_na = 1e9 * bias_pd
let pd_bandgap_na = 1e9 * bandgap_pd
let pd_sense_na = 1e9 * sense_pd
let pd_shift_na = 1e9 * shift_pd
print pd_bias_na pd_bandgap_na pd_sense_na pd_shift_na
.endc
.end
