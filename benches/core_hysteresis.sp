* sense_core alone: falling and rising trip points and the hysteresis, with its own vref and bias current

vsupply vdd 0 pwl(0 0 10u {vdd} 40u {vdd} 110u 2.95 120u 2.95 130u 2.93 290u 2.77 295u 2.80 475u 2.98)
vground vss 0 0
xdut vdd vss pd ready trim3 trim2 trim1 trim0 vref ib vdd_ok sense_core

* vref near the bandgap's, through the buffer's output resistance
vvref vref_source 0 1.1986
rvref vref_source vref 1k

* the bias block's 1 uA comparator current
iib vss ib 1u

* ready and pd as the macro sets them in operation, code 0000
rready vdd ready 10k
vpd pd_source 0 0
rpd pd_source pd 1k
rtie_trim3 trim3 vss 10k
rtie_trim2 trim2 vss 10k
rtie_trim1 trim1 vss 10k
rtie_trim0 trim0 vss 10k

* next stage: the level shifter's input device and the wire to it
xload vss vdd_ok vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xwire vdd_ok vss cparasitic C=20f

.control
save v(vdd) v(vdd_ok) v(xdut.vtap)
tran 50n 475u 0 100n
meas tran falling_v find v(vdd) when v(vdd_ok)=1.0 fall=1 td=130u
meas tran rising_v find v(vdd) when v(vdd_ok)=1.0 rise=1 td=295u
let hysteresis_mv = 1000 * (rising_v - falling_v)
print falling_v rising_v hysteresis_mv
.endc
.end
