Ramp bench stops on its 100 us ramp with the fast process at 3.0 V
=================================================================

At the crossings of the fast process with VDD at 3.0 V (doc/crossings.rst),
the ramp bench's 100 us ramp stopped with 'timestep too small', naming the
bandgap's first HBT unit: at ff_cold_3v0 14.7 us into the ramp, with VDD near
0.44 V, and at ff_hot_3v0 136 us in, in the dip from 3.0 V to 2.7 V. In a
rerun of the first with every node saved, the steps before the stop were the
largest allowed, 2 us, and the nodes that moved most were the outputs of the
hv inverters (pd_n and trim_n in the divider and the comparator, pd_n in the
bias and the bandgap), which rose 0.15 to 0.24 V in one step as they began to
conduct. No node oscillated and no switching loop was found.

The deck's largest step was a fiftieth of the ramp, so 60 mV of VDD passed in
one step on the 100 us ramp, and the comparator's snap in the dip was taken
in one step as well. Copies of the deck with ramps of 96, 98, 100 and 102 us
at both crossings:

.. list-table::
   :header-rows: 1

   * - largest step
     - runs stopped
   * - 2 us
     - 5 of 8
   * - 200 ns
     - 0 of 8

Fix: both ramps run at 200 ns steps, which the 10 us ramp already used. The
case stays as the row reset_held_low_supply.
