* sense_core, extracted by Magic
.subckt sense_core vdd vss pd
X0 net_1_6_1_33 vss vss rhigh l=5.2u w=2u
X1 net_1_6_1_33 net_2_6_2_33 vss rhigh l=5.2u w=2u
X2 vdd pd net_2_6_2_33 vdd sg13_hv_pmos w=10u l=0.45u
.ends sense_core
.subckt trim_divider vdd vss pd
X0 u1 vss vss rhigh l=5.2u w=2u
X1 u1 top vss rhigh l=5.2u w=2u
X2 top pd vdd vdd sg13_hv_pmos w=10u l=0.45u
.ends trim_divider
