* sense_core, extracted by Magic
.subckt sense_core vdd vss pd vtap
X0 vtap mux vss rppd l=48u w=0.5u b=9
X1 vtap pd vss vss sg13_hv_nmos w=1u l=0.45u
X2 vdd pd top vdd sg13_hv_pmos w=10u l=0.45u
Cw0 vtap vss 2.1e-12
.ends sense_core
