v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 -320 0 0 {name=p3 lab=vcore}
C {devices/ipin.sym} -500 -280 0 0 {name=p4 lab=vdd_ok}
C {devices/ipin.sym} -500 -240 0 0 {name=p5 lab=ready}
C {devices/ipin.sym} -500 -160 0 0 {name=p7 lab=pd}
C {devices/opin.sym} -500 -200 0 0 {name=p6 lab=rst_n}
T {ready input} -1100 -760 0 0 0.3 0.3 {}
T {ready straight on M2 would release rst_n at about one threshold over vss, well
below vdd/2 at the fast corner. These two inverters move the release above vdd/2.} -1100 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -400 0 0 {name=M25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 -370 0 0 {name=l111 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} -1120 -400 0 0 {name=l112 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} -1080 -430 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -400 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -200 0 0 {name=M24 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 -230 0 0 {name=l115 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l116 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} -1080 -170 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 -200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {M24, M25: pmos far stronger, threshold 0.59 to 0.68 of vdd} -1140 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -400 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -370 0 0 {name=l119 sig_type=std_logic lab=ready_buffered}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l120 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} -780 -430 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 -400 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -200 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -230 0 0 {name=l123 sig_type=std_logic lab=ready_buffered}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l124 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} -780 -170 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 -200 0 0 {name=l126 sig_type=std_logic lab=vss}
T {M26, M27: restore the polarity and drive M2} -840 -140 0 0 0.15 0.15 {}
T {crossing} -100 -760 0 0 0.3 0.3 {}
T {vdd supplies only the two inverters on ready. The hv stack is the only path from
the vdd domain, so rst_n stays low whenever vdd_ok or ready is low or vdd is absent.} -100 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=vdd_ok}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {far stronger than the pull-up at the lowest vdd_ok} -20 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=ready_buffered}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=qualified}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches M1} -20 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=M3 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l17 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l19 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l20 sig_type=std_logic lab=vcore}
T {M3: 30 um of length in one gate for 0.2 uA, fast enough to lift sense in 30 ns} 40 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 -360 0 0 {name=C3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l201 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l202 sig_type=std_logic lab=sense}
T {C3: 20 fF lifts sense with vcore, so a core rail that returns while the stack is off} 230 -420 0 0 0.15 0.15 {}
T {finds reset asserted before M3 can pull} 230 -400 0 0 0.15 0.15 {}
T {output} 600 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l21 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l23 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l24 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l25 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M6, M7: small, to keep the load on sense low} 560 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l29 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l30 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l31 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l32 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l33 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l34 sig_type=std_logic lab=powered}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l35 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l36 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l37 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l38 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l39 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l41 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l42 sig_type=std_logic lab=powered}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {M16 to M19: nand, sized to drive the output stage} 860 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l45 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l46 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l47 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l48 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l49 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l50 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M20, M21: a few ns into the core's reset load} 1360 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -300 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l53 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire load estimate, rst_n to the core} 1630 -310 0 0 0.15 0.15 {}
T {power-on clear} 0 340 0 0 0.3 0.3 {}
T {M9 pulls under low once vcore passes about 0.85 V against the current of R2.
over then turns M8 off, so the detector snaps and draws no current afterwards.
R1 charges C1 from over, and rst_n follows 1 to 2 us later. The detector
re-arms only when vcore collapses.} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R1 w=0.5e-6 l=26e-6 model=rhigh body=vss spiceprefix=X b=19 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l55 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 0 630 0 0 {name=l56 sig_type=std_logic lab=clear}
T {1.75M, RC of about 2 us with C1} 30 590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 760 0 0 {name=C1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 730 0 0 {name=l67 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 200 790 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1.1 pF} 230 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 710 0 0 {name=l69 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 380 680 0 0 {name=l70 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 420 650 0 0 {name=l71 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 420 680 0 0 {name=l72 sig_type=std_logic lab=vcore}
T {small, empties the capacitor when vcore drops; body on vcore so that its drain
junction never charges clear} 380 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 530 0 0 {name=l73 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 680 500 0 0 {name=l74 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 720 470 0 0 {name=l75 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 720 500 0 0 {name=l76 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l77 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 680 700 0 0 {name=l78 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 720 730 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l80 sig_type=std_logic lab=vss}
T {M12, M13: threshold skewed high to stretch the delay, the slow input costs a short crowbar current} 660 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l81 sig_type=std_logic lab=powered}
C {devices/lab_pin.sym} 980 500 0 0 {name=l82 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l83 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l84 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l85 sig_type=std_logic lab=powered}
C {devices/lab_pin.sym} 980 700 0 0 {name=l86 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l88 sig_type=std_logic lab=vss}
T {M14, M15: minimum inverter} 960 760 0 0 0.15 0.15 {}
T {level detector} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l89 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l90 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l91 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l92 sig_type=std_logic lab=vcore}
C {sg13g2_pr/rhigh.sym} 200 1100 0 0 {name=R2 w=0.5e-6 l=26e-6 model=rhigh body=vss spiceprefix=X b=19 m=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l93 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l94 sig_type=std_logic lab=under}
T {as R1, about 0.3 uA near the trip point and none once tripped} 230 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M9 l=4.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l95 sig_type=std_logic lab=under}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l96 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l98 sig_type=std_logic lab=vss}
T {hv for its threshold, at about its zero-temperature-coefficient current density,
so the trip point moves little with temperature} 360 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=M10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l99 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l100 sig_type=std_logic lab=under}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l101 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l102 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l103 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l104 sig_type=std_logic lab=under}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l106 sig_type=std_logic lab=vss}
T {M10 weak, so over stays low while vcore is too low to bias the detector} 660 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l107 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l108 sig_type=std_logic lab=under}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l110 sig_type=std_logic lab=vss}
T {empties C1 while vcore is under the trip point} 960 1360 0 0 0.15 0.15 {}
T {clear discharge} 1400 100 0 0 0.3 0.3 {}
T {With vcore gone no core device has gate drive, and M11 leaves clear near one
threshold. M29 lets core_off rise once vcore falls under 0.4 to 0.7 V, and M30 then
empties C1, and over through R1, so the detector re-arms before the rail returns.} 1400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 360 0 0 {name=M28 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l127 sig_type=std_logic lab=weak_supply}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {100 um long for about 0.3 uA while pd is low} 1480 340 0 0 0.15 0.15 {}
T {gate stays on vss, since switching this long channel from ready_n lifted core_off
to 4.4 V on entry to power-down and stopped ngspice} 1480 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=M31 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l139 sig_type=std_logic lab=core_off}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l140 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l141 sig_type=std_logic lab=weak_supply}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {minimum, off in power-down. On pd, not ready_n, so the clear also empties with ready low} 1480 480 0 0 0.15 0.15 {}
T {below M28, so that the long device keeps source and body on vdd. Above it,
ngspice stopped at ss_cold with every node NaN.} 1480 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l131 sig_type=std_logic lab=core_off}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l132 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l134 sig_type=std_logic lab=vss}
T {hv as M9 with 33 times its W/L, so core_off falls below the detector's trip point at every corner} 1360 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l135 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l136 sig_type=std_logic lab=core_off}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l138 sig_type=std_logic lab=vss}
T {minimum, empties C1 in tens of ns at full gate drive} 1760 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 100 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 70 0 0 {name=l301 sig_type=std_logic lab=qualified}
C {devices/lab_pin.sym} 230 100 0 0 {name=l302 sig_type=std_logic lab=vdd_valid}
C {devices/lab_pin.sym} 270 130 0 0 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 100 0 0 {name=l304 sig_type=std_logic lab=vss}
T {M35: with vdd_valid low the stack is off, whatever vdd_ok and ready read} 230 150 0 0 0.15 0.15 {}
T {vdd qualifier} -1100 340 0 0 0.3 0.3 {}
T {vdd_ok and ready are not defined below about 1.5 V of vdd, and after a fast fall
they can read high at vdd. The chain holds vdd_valid low until vdd passes two hv
pmos thresholds and one hv nmos threshold (1.4 to 2.3 V over the corners), above
the supply at which the bandgap's headroom check clears ready.} -1100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 600 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 630 0 0 {name=l311 sig_type=std_logic lab=chain_top}
C {devices/lab_pin.sym} -1120 600 0 0 {name=l312 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -1080 570 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 600 0 0 {name=l314 sig_type=std_logic lab=vdd}
T {M32: off in power-down, so the chain draws no current} -1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 760 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 790 0 0 {name=l315 sig_type=std_logic lab=chain_mid}
C {devices/lab_pin.sym} -1120 760 0 0 {name=l316 sig_type=std_logic lab=chain_mid}
C {devices/lab_pin.sym} -1080 730 0 0 {name=l317 sig_type=std_logic lab=chain_top}
C {devices/lab_pin.sym} -1080 760 0 0 {name=l318 sig_type=std_logic lab=chain_top}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 900 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 930 0 0 {name=l319 sig_type=std_logic lab=vdd_valid}
C {devices/lab_pin.sym} -1120 900 0 0 {name=l320 sig_type=std_logic lab=vdd_valid}
C {devices/lab_pin.sym} -1080 870 0 0 {name=l321 sig_type=std_logic lab=chain_mid}
C {devices/lab_pin.sym} -1080 900 0 0 {name=l322 sig_type=std_logic lab=chain_mid}
T {M33, M34: wide, so each drops close to its threshold at 1 to 3 uA} -1140 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -800 900 0 0 {name=R3 w=0.5e-6 l=52e-6 model=rhigh body=vss spiceprefix=X b=4 m=1}
C {devices/lab_pin.sym} -800 870 0 0 {name=l323 sig_type=std_logic lab=vdd_valid}
C {devices/lab_pin.sym} -800 930 0 0 {name=l324 sig_type=std_logic lab=vss}
T {R3: 0.85M. A resistor, not a weak mos, so vdd_valid falls at any vdd. Short, because its} -770 960 0 0 0.15 0.15 {}
T {own substrate capacitance sets that fall (0.2 to 0.5 us at 3.4M)} -770 980 0 0 0.15 0.15 {}
