* taut_rail bandgap recovery from a second state with vref high

.param high=0

vsupply supply 0 {vdd}
rsupply supply vdd 2
vpd pd_source 0 0
rpd pd_source pd 1k
xbias vdd 0 pd ib_cmp ib_bg bias
xbandgap vdd 0 pd ib_bg vref vref ready bandgap
xcomparator_gate vref 0 cparasitic C=14f
xwire_vref vref 0 cparasitic C=25f
xwire_ready ready 0 cparasitic C=20f
xwire_ib_cmp ib_cmp 0 cparasitic C=15f
xwire_ib_bg ib_bg 0 cparasitic C=15f

* high=1 forces the state that the fast process held at -40 C with wcs
* passives, with vref at 1.92 V, QA saturated and Mo off. high=0 forces the
* normal state. Both start with ready high.
.ic v(vref)={1.2+0.72*high} v(xbandgap.base)={1.03+0.57*high}
.ic v(xbandgap.drive)={2.1-1.25*high} v(ready)={vdd} v(xbandgap.dly)={vdd}

.control
save v(vref) v(ready)

* reference from the normal state
tran 20n 60u 0 100n
meas tran vref_normal find v(vref) at=60u
set normal = $&vref_normal

* start from the second state
alterparam high=1
reset
tran 20n 60u 0 100n
meas tran vref_end find v(vref) at=60u
let vref_error_pct = 100 * abs(vref_end / $normal - 1)
print vref_error_pct

* vref while ready is high, once its own logic has had 0.2 us to answer the
* forced start
let half = v(ready)[0] / 2
let answered = (time ge 0.2u) * (v(ready) gt half)
let ready_error_pct = vecmax(100 * abs(v(vref) / $normal - 1) * answered)
print ready_error_pct
.endc
.end
