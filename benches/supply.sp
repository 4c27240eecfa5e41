* taut_rail supply current, active and in power-down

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

vsupply supply 0 pwl(0 0 10u {vdd})
vpd pd_source 0 pwl(0 0 60u 0 60.01u {vdd})
rpd pd_source pd 1k
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(rst_n) v(vcore) i(vsupply)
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
.endc
.end
