* wakeup_sequencer for the analog benches: the mapped cells run in Icarus
* inside ngspice, because the kit's flip-flops stop ngspice's transient
* (timestep too small) at clock edges; see doc/failures/kit-flip-flop-stall.rst
.subckt wakeup_sequencer vcore vss clk rst_n valid

* gate load of the reset and clock pins, six flip-flops
xreset rst_n vss cparasitic C=21f
xclock clk vss cparasitic C=17f

* pins sampled at half the core rail, with no unknown band: a clock edge
* that the bridge passed as 0, x, 1 was two posedges in Icarus, and the
* synchroniser took both on one edge
aadc [clk rst_n] [clk_d rst_n_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vcore/2} in_high={vcore/2}

alogic [clk_d rst_n_d] [valid_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wakeup_sequencer.vvp"]

* valid leaves through a kit buffer on the core rail, as from the
* flip-flop's own output stage
adac [valid_d] [valid_a] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vcore} t_rise=1n t_fall=1n
xbuffer valid valid_a vcore vss sg13g2_buf_1

.ends wakeup_sequencer
