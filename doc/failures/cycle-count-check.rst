Cycle bench with the sequencer's old count
==========================================

In run S, on commit 829b5d6, the cycle bench at ff_hot counted one violation:
valid rose at 375.506 us, earlier than 8 us after the core rail had risen.
The check had the sequencer's old count of eight cycles written into it.
With five cycles valid follows rst_n by six or seven clock edges, and at
ff_hot rst_n follows the returning rail within about 1.5 us, so valid came
7.6 us after the rail and the check fired on a correct circuit.

The check now reads the count from the default of N in
rtl/wakeup_sequencer.sv, and fails if it finds none, so it follows the
sequencer when its count changes again.
