* stand-in for the sequencer where its logic plays no part: the gate load of its
* reset and clock pins, six flip-flops' worth
.subckt wakeup_sequencer vcore vss clk rst_n valid
xreset rst_n vss cparasitic C=21f
xclock clk vss cparasitic C=17f
rvalid valid vss 1meg
.ends wakeup_sequencer
