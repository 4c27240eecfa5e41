* sense_core, extracted by Magic
.subckt sense_core vdd vss pd vdd_ok
X0 net_1_6_1_33 vss vss rhigh l=5.2u w=2u
X1 net_1_6_1_33 net_2_6_2_33 vss rhigh l=5.2u w=2u
X2 net_3_6_3_33 net_2_6_2_33 vss rhigh l=5.2u w=2u
X3 vdd pd net_3_6_3_33 vdd sg13_hv_pmos w=10u l=0.45u
Cw0 net_1_6_1_33 net_2_6_2_33
X4 net_1_6_1_33 vdd_ok_n vss vss sg13_hv_nmos w=5u l=0.45u
.ends sense_core
