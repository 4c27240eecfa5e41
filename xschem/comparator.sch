v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=ready}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=inn}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=ib}
C {devices/opin.sym} -600 -120 0 0 {name=p8 lab=out}
T {bias mirror} -200 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {long, for mirror accuracy} -20 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=M1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -220 200 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -180 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum, shorts the mirror in pd} -240 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M2 l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {two units, 2 uA tail} 280 250 0 0 0.15 0.15 {}
T {input pair and loads} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l13 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {large area for a low offset drift} 180 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches M3} 380 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M5 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l21 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l22 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {diode load} -20 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M6 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l25 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {diode load} 580 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l29 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l30 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {0.8 of the diode, gain without a latch} 180 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l33 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l34 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {matches M7} 380 -320 0 0 0.15 0.15 {}
T {second stage} 800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M9 l=2u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l37 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l38 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1.8 times M5, balances M10 at zero input} 780 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 uA sink} 780 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M11 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l45 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=unbiased}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {minimum, holds the stage low without bias} 980 270 0 0 0.15 0.15 {}
T {bias detector} 1200 -760 0 0 0.3 0.3 {}
T {Without ib current every mirror is off and the second stage floats, so this
branch pulls it low. The five long PMOS set about 0.4 uA, well below what M12 sinks.} 1200 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M12 l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l49 sig_type=std_logic lab=unbiased}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {2 uA capacity, several times the stack current} 1180 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=M13 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l53 sig_type=std_logic lab=unbiased}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {M13: minimum width, one 100 um gate with no inner nodes} 1260 -140 0 0 0.15 0.15 {}
T {enable and output} 1600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=M19 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l73 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l74 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=M18 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l77 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l78 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {M18, M19: minimum inverter, static load} 1560 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=M23 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l81 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l82 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=M24 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l85 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l86 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -400 0 0 {name=M25 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -370 0 0 {name=l89 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l90 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2320 -430 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -400 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -200 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l93 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l94 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l95 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l97 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l98 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l99 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 0 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l101 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l102 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l104 sig_type=std_logic lab=vss}
T {M20 to M25: three-input nand, series NMOS a little wider} 1860 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -400 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -370 0 0 {name=l105 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l106 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2620 -430 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -400 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -200 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l109 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l110 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {M26, M27: drives the divider switch and the level shifter gate} 2560 -140 0 0 0.15 0.15 {}
