* a deck with one supply ramp
vsupply supply 0 pwl(0 0 1e-05 3.3 4e-05 3.3 0.0001 2.8)
rsupply supply vdd 2
rload vdd 0 1k
.control
tran 50n 0.0001 0 50n
.endc
.end
