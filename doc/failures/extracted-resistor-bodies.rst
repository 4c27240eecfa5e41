Resistor bodies in the extracted core
=====================================

The first sign-off of the drawn core (`signoff run signoff/sense_core.toml`
on the netlist that signoff extracts) ran DRC, LVS and pex in seconds, but no
core_hysteresis run ended within its 10 min, and a trip run at tt on the
same netlist had not ended after 5.5 min of CPU. The schematic takes 9 s
and 32 s for the same decks.

Cause
-----

Magic extracts the body of every rhigh and rppd as a node of its own, with
its area capacitance to the substrate and its coupling to the heads and to
its neighbours, but joined to no device terminal. signoff keeps these 320
nodes (297 units, 22 row-end dummies and the filter's rppd) and ties each to
ground through 1e15 Ohm. ngspice then solves 320 nodes held only by
capacitors. A single rhigh unit extracted alone in Magic shows the same
node (1.37 fF to the substrate). The kit's r3_cmc model of rhigh and rppd
already holds the body's capacitance to its substrate terminal (a1, a2, p1,
p2, with postsim = 0), so these nodes also count that capacitance twice.

Fix
---

layout/resistor_bodies.tcl takes Magic's netlist from `signoff extract`,
removes the floating nodes with their capacitors (516 of 1253 fF) and the
1e15 Ohm ties, and stops when the number of floating nodes differs from the
number of resistors, so that floating metal of any other kind can't be
dropped unseen. Both configurations name the result in the cell's
`extracted` key, which signoff matches against the schematic. The same
core_hysteresis deck at tt then takes 16 s, and read 60.6 mV against 57.5 mV
on the schematic. A pending row with a 'tool:' reason keeps the finding
open.
