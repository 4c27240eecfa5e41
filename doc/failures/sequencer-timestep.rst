Transient stops at clock edges of the sequencer
===============================================

With the sequencer's kit flip-flops in the netlist, ngspice stopped at a
clock edge with 'timestep too small'. The sequencer alone failed the same way
with the clock fed through 100 Ohm and no load on the clock net. A tie cell
was suspected first and cleared by test.

First fix: the clock net carries its estimated wire load (50 fF in
taut_rail), the bench clock comes through 1 kOhm, and the benches that run
the clock held charge to a tighter tolerance (abstol 1e-10, vntol 1e-5,
chgtol 1e-15). The benches that don't need the sequencer replace it by the
gate load of its reset and clock pins.

It did not hold: the wake deck still stopped at ss_cold at a clock edge, and
one kit flip-flop stops ngspice without the macro at all
(kit-flip-flop-stall.rst). The analog benches now run the mapped cells in
Icarus inside ngspice, and the tolerance options are gone.
