Sequencer clocked twice on one edge in the analog benches
=========================================================

After the clear discharge was added to the level shifter, the wake bench of
a sign-off run on commit 3743c58 read valid 1 us later than run O at tt,
ss_cold and ss_hot, with rst_n rising at the same moment to 0.1 ns (both
decks rerun outside CI at ss_cold). The sequencer needs ten clock edges after rst_n rises
(two in the synchroniser, eight counted), but in run O and in some runs
since, valid rose after nine. Which runs counted nine depended only on where
ngspice placed its time points.

The cells run in Icarus through d_cosim behind an adc_bridge with a 20 mV
band between its low and high thresholds, inside which it passes x. Where a
time point fell inside the band on a rising clock edge, the edge reached
Icarus as 0 to x, then x to 1, and Verilog takes both as posedges. A copy of
the wake deck at tt with the cells' state printed showed the synchroniser
going from 00 to 11 on the edge at 30.5 us.

Fix: the bridge's two thresholds are both half of vcore, so it passes no x.
The same deck then reads valid ten edges after rst_n at every corner. Every
wake-up figure before this fix may be 1 us early.
