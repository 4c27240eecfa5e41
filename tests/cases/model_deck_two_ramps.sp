* a deck with two supply ramps
vsupply supply 0 pwl(0 0 1e-05 3.3 4e-05 3.3 0.0001 2.8)
vsupply supply 0 pwl(0 0 1e-05 3.6)
rload supply 0 1k
.control
tran 50n 0.0001 0 50n
.endc
.end
