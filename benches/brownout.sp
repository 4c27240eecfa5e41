* taut_rail reset held through short brown-outs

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

* power-up, the rising trip point from below at 10 mV/us, then a brown-out
* every 30 us: down in 0.5 us (the last in 0.1 us), a rest at its depth, back
* to vdd in 1 us
.param t1=100u t2=130u t3=160u t4=190u t5=220u t6=250u t7=280u t8=310u t9=340u
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} 35u 2.70 40u 2.70 75u 3.05 80u {vdd}
+ {t1} {vdd} {t1+0.5u} 0.6 {t1+2.5u} 0.6 {t1+3.5u} {vdd}
+ {t2} {vdd} {t2+0.5u} 0.0 {t2+2.5u} 0.0 {t2+3.5u} {vdd}
+ {t3} {vdd} {t3+0.5u} 0.3 {t3+2.5u} 0.3 {t3+3.5u} {vdd}
+ {t4} {vdd} {t4+0.5u} 1.2 {t4+2.5u} 1.2 {t4+3.5u} {vdd}
+ {t5} {vdd} {t5+0.5u} 1.5 {t5+3.5u} 1.5 {t5+4.5u} {vdd}
+ {t6} {vdd} {t6+0.5u} 2.0 {t6+2.5u} 2.0 {t6+3.5u} {vdd}
+ {t7} {vdd} {t7+0.5u} 2.5 {t7+2.5u} 2.5 {t7+3.5u} {vdd}
+ {t8} {vdd} {t8+0.5u} 0.6 {t8+0.7u} 0.6 {t8+1.7u} {vdd}
+ {t9} {vdd} {t9+0.1u} 0.6 {t9+0.3u} 0.6 {t9+1.3u} {vdd} 370u {vdd})
vpd pd 0 0
vvcore vcore 0 {vcore}
vclk clk 0 0

.control
save v(vdd) v(vcore) v(rst_n) v(xdut.vdd_ok) v(xdut.ready)
tran 100n 370u 0 100n
let half = v(vcore)[0] / 2

meas tran rising_trip_v find v(vdd) when v(xdut.vdd_ok)=1.0 rise=1 td=40u

let reset_max_v = 0
* start of each brown-out and of its return
compose starts values 100u 130u 160u 190u 220u 250u 280u 310u 340u
compose rests values 2.5u 2.5u 2.5u 2.5u 3.5u 2.5u 2.5u 0.7u 0.3u
let returns = starts + rests
let index = 0
while index < length(starts)
  let start = starts[index]
  let return_start = returns[index]
  let index = index + 1
  meas tran released find v(rst_n) at=$&start
  if released < half
    echo "Error: rst_n is low when the brown-out at $&start s begins"
  end
  meas tran return_end when v(vdd)=rising_trip_v rise=1 td=$&return_start
  meas tran highest max v(rst_n) from=$&return_start to=$&return_end
  echo "reset_max_{$&index}_v = $&highest"
  let reset_max_v = reset_max_v * (reset_max_v ge highest) + highest * (reset_max_v lt highest)
end
print rising_trip_v reset_max_v
.endc
.end
