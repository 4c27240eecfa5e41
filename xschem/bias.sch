v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat beta multiplier, 1 uA per branch} -300 -400 0 0 0.4 0.4 {}
T {pd inverter} -120 -80 0 0 0.2 0.2 {}
T {min size, logic only} 30 -20 0 0 0.2 0.2 {}
T {min size, logic only} 30 280 0 0 0.2 0.2 {}
T {long l for ro, vsg near 1.15 v} 430 -20 0 0 0.2 0.2 {}
T {matches xmp1} 830 -20 0 0 0.2 0.2 {}
T {1:1 copy, long l holds 1 uA} 1230 -20 0 0 0.2 0.2 {}
T {from 2.4 to 3.6 v} 1230 0 0 0 0.2 0.2 {}
T {1:1 copy for the bandgap} 1630 -20 0 0 0.2 0.2 {}
T {8x xmn1 sets 0.07 v across xr1,} 430 280 0 0 0.2 0.2 {}
T {weak inversion, long l vs vds swing} 430 300 0 0 0.2 0.2 {}
T {wide for weak inversion} 830 280 0 0 0.2 0.2 {}
T {160 um rppd gives 1.0 uA at tt} 430 580 0 0 0.2 0.2 {}
T {start-up kick, small so it never} 1230 280 0 0 0.2 0.2 {}
T {loads pg once running} 1230 300 0 0 0.2 0.2 {}
T {wide, holds su low once ng is up} 1630 280 0 0 0.2 0.2 {}
T {weak pull-up, 0.3 uA static} 2030 -20 0 0 0.2 0.2 {}
T {pd clamps su low} 2030 280 0 0 0.2 0.2 {}
T {pd ties pmos gates to vdd} 2430 -20 0 0 0.2 0.2 {}
T {pd ties nmos gates to vss} 2430 280 0 0 0.2 0.2 {}
T {wire load estimate} 1230 580 0 0 0.2 0.2 {}
T {wire load estimate} 1630 580 0 0 0.2 0.2 {}
T {lets pg follow vdd ripple} 2010 580 0 0 0.2 0.2 {}
T {mn2's drain holds pg to vss at 1 mhz} 2010 600 0 0 0.2 0.2 {}
T {and every bias current rippled} 2010 620 0 0 0.2 0.2 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -300 -150 0 0 {name=p3 lab=pd sim_pinnumber=3}
C {opin.sym} -300 -100 0 0 {name=p4 lab=ib_cmp sim_pinnumber=4}
C {opin.sym} -300 -50 0 0 {name=p5 lab=ib_bg sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpi
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pd_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mni
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=pd_n}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mp1
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mp2
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=ng}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mo1
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=ib_cmp}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=Mo2
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=ib_bg}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=Mn2
l=8u
w=20u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=ns}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=Mn1
l=8u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=ng}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=ng}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R1
w=0.5e-6
l=160e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 570 0 0 {name=l33 lab=ns}
C {lab_pin.sym} 400 630 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=Msu
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=su}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=Mk
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=su}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=ng}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mw
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 2020 30 0 0 {name=l45 lab=su}
C {lab_pin.sym} 2020 0 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=Msd
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=su}
C {lab_pin.sym} 1980 300 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Mpp
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l52 lab=pd_n}
C {lab_pin.sym} 2420 30 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 2420 0 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=Mnp
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 270 0 0 {name=l55 lab=ng}
C {lab_pin.sym} 2380 300 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 2420 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l59 lab=ib_cmp}
C {lab_pin.sym} 1200 630 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l61 lab=ib_bg}
C {lab_pin.sym} 1600 630 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=Cp model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2000 630 0 0 {name=l64 lab=pg}
