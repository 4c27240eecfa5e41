* taut_rail bandgap drift from 27 C to both ends of the junction range

vsupply supply 0 pwl(0 0 10u {vdd} 1 {vdd})
rsupply supply vdd 2
vpd pd_source 0 0
rpd pd_source pd 1k
xbias vdd 0 pd ib_cmp ib_bg bias
xbandgap vdd 0 pd ib_bg vref vref ready bandgap
xsense vdd 0 pd ready 0 0 0 0 vref ib_cmp vdd_ok sense_core
xwire_vref vref 0 cparasitic C=25f

.control
* the corner sets the process; the deck sets the temperature
option temp=27
tran 20n 60u 0 200n
meas tran vref_27 find v(vref) at=58u
set at_27 = $&vref_27
option temp=-40
tran 20n 60u 0 200n
meas tran vref_cold find v(vref) at=58u
set at_cold = $&vref_cold
option temp=125
tran 20n 60u 0 200n
meas tran vref_hot find v(vref) at=58u
let cold_pct = 100 * ($at_cold / $at_27 - 1)
let hot_pct = 100 * (vref_hot / $at_27 - 1)
let worst_pct = max(abs(cold_pct), abs(hot_pct))
echo "cold_pct = $&cold_pct"
echo "hot_pct = $&hot_pct"
echo "worst_pct = $&worst_pct"
.endc
.end
