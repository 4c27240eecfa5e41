The kit's flip-flop stops ngspice at clock edges
================================================

The sequencer's cells stopped the wake deck at ss_cold (37.5 us, a clock
edge) and the cycle bench at several corners, with every node of the solution
at NaN. The stop does not need the macro. One kit flip-flop
(sg13g2_dfrbpq_1) wired as a toggle through a kit inverter, clocked at 1 MHz
with 5 ns edges through 1 kOhm, stops on its own:

.. code-block:: spice

   * kit flip-flop toggling at mos ss, -40 C
   .lib cornerMOSlv.lib mos_ss
   .temp -40
   .option method=gear reltol=1e-4
   .include sg13g2_stdcell.spice
   vcore vcore 0 pwl(0 0 5u 1.08)
   vreset rst_n 0 pwl(0 0 19u 0 19.1u 1.08)
   vclock clock_source 0 pulse(0 1.08 20.5u 5n 5n 495n 1u)
   rclock clock_source clk 1k
   cclock clk 0 50f
   xflop q clk qn rst_n vcore 0 sg13g2_dfrbpq_1
   xinverter qn q vcore 0 sg13g2_inv_1
   cq q 0 5f
   .tran 10n 1m 0 50n

It stops with 'timestep too small' at the first step after a clock edge
begins, node clk NaN (`set ngdebug`), at 561 us with a 50 ns maximum step,
and at 31, 259, 555 and 119 us with maximum steps of 20, 10, 5 and 2 ns. It
also stops at mos ss 27 C and mos ff -40 C, while mos tt -40 C and two kit
inverters alone ran 200 us through. These were tried on copies, to learn and
not to adopt, and none removed the stop: gmin 1e-10, rshunt 1e10 and 1e12,
10 GOhm from every stacked node of the flip-flop to ground, KLU, the
trapezoidal method, no charge or truncation options. Replacing any one of the
flip-flop's 32 transistors by a level 1 model moved the stop, and let a
200 us run through in 9 of 32 cases, so no single device carries it.

Fix: the analog benches run the sequencer as the same mapped cells in Icarus
inside ngspice (d_cosim, spice/sequencer_cosim.spice). The yosys script
rtl/cosim.ys flattens the mapped netlist into the functions that the kit's
Liberty file gives each cell. The pins keep their gate load, the inputs are
sampled at half the core rail, and valid leaves through a kit buffer on the
core rail. The charge and truncation options that the clocked benches had
carried are gone. The transistor netlist of the sequencer is still written
(build/rtl/wakeup_sequencer.spice) and is not simulated.
