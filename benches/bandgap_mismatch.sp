* bandgap with its bias over temperature, one mismatch sample

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
.endc

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
* the runner replaces this seed line, one copy per sample
.option seed=1
.option method=gear reltol=1e-4

.include build/netlist/bias.spice
.include build/netlist/bandgap.spice

* supply and power-down release through a driver resistance
vdd vdd 0 3.3
vpd pd_drive 0 pwl(0 3.3 1u 3.3 1.01u 0)
rpd pd_drive pd 10k

xbias vdd 0 pd ib_cmp ib_bg bias
xbandgap vdd 0 pd ib_bg vref vref ready bandgap

* comparator stand-ins: diode on ib_cmp, gate and wiring on vref
XMload ib_cmp ib_cmp 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XCload vref 0 cparasitic C=20f

.save v(vref) v(ready)

.control
set num_threads=1
foreach temperature -40 27 125
  option temp=$temperature
  tran 20n 30u
  let vref_avg = -1
  let ready_end = -1
  meas tran vref_avg avg v(vref) from=25u to=30u
  meas tran ready_end find v(ready) at=29.9u
  echo "vref_at $temperature $&vref_avg ready $&ready_end"
  destroy all
end
.endc
.end
