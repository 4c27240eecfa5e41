* taut_rail rejection of 1 MHz supply ripple at vref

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

* 100 mV peak to peak from 50 us, once power-up has settled. An ac analysis
* can't serve, since .op does not reliably find the powered-up state.
vramp ramp 0 pwl(0 0 10u {vdd})
vripple supply ramp sin(0 0.05 1meg 50u)
vpd pd 0 0
vvcore vcore 0 {vcore}
vclk clk 0 0

.save v(xdut.vref)
.tran 10n 60u 0 50n

.meas tran vref_ripple pp v(xdut.vref) from=55u to=60u
.meas tran rejection_db param='20 * log10(0.1 / vref_ripple)'
.end
