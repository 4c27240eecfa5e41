Power-up stops at the comparator's weak pull-up string
======================================================

The stress deck at ff_cold stopped 3.08 us into its 10 us power-up with
'timestep too small', naming the bandgap's first HBT unit. The nodes that
moved most in the last accepted steps were the inner nodes of the
comparator's weak pull-up on unbiased, five 0.45/20 um hv PMOS in series
with their gates on vss: weak3 went 0.56, 0.40, 0.23, 0.26 and 0.73 V in
steps of 40 to 140 ns while VDD rose through 1.1 V, where the string only
begins to conduct.

The stress deck was run at ff_cold with its ramp time stepped from 10 us to
33.5 us by 0.5 us, 48 runs each way, on copies of the netlist:

.. list-table::
   :header-rows: 1

   * - pull-up on unbiased
     - runs stopped
   * - five 0.45/20 um PMOS in series
     - 4 of 48, all near VDD = 1 V on the way up
   * - one 0.45/20 um PMOS (2.1 uA at tt, too strong)
     - 0 of 48
   * - one 0.45/100 um PMOS (0.42 uA at tt, as the string)
     - 0 of 48

Fix: M13 is one 0.45/100 um PMOS, which carries the string's current with no
inner nodes. The level shifter's pull-up on sense, three 0.15/10 um lv PMOS
in series, is one 0.15/30 um device for the same reason (0.191 against
0.192 uA at tt). The bias cell's start-up path already used one 100 um gate.
The other stops of this kind (hbt-array-convergence.rst) were not rerun in
this way, so whether they share the cause is not known.
