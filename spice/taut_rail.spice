* taut_rail macro
.subckt taut_rail vdd vss vcore pd trim3 trim2 trim1 trim0 clk rst_n valid
xbias vdd vss pd ib_cmp ib_bg bias
xbandgap vdd vss pd ib_bg vref vref ready bandgap
xsense vdd vss pd ready trim3 trim2 trim1 trim0 vref ib_cmp vdd_ok sense_core
xshift vdd vss vcore vdd_ok ready pd rst_n level_shifter
xsequencer vcore vss clk rst_n valid wakeup_sequencer

* wire loads, estimated from a 150 um by 120 um floorplan
xwire_vref vref vss cparasitic C=25f
xwire_ready ready vss cparasitic C=20f
xwire_vdd_ok vdd_ok vss cparasitic C=20f
xwire_rst_n rst_n vss cparasitic C=15f
xwire_clk clk vss cparasitic C=50f
xwire_ib_cmp ib_cmp vss cparasitic C=15f
xwire_ib_bg ib_bg vss cparasitic C=15f
.ends taut_rail
