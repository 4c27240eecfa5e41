Second run of the wake deck without its sequencer
=================================================

The first worst-phase wake deck measured rst_n's rise, moved the clock with
alterparam and ran the transient again after reset. In the second run the
sequencer in Icarus had no ports (d_cosim warned of 2 inputs against 0), so
valid never rose and the deck printed no figure (`signoff sim
signoff/taut_rail.toml wake --corner ss_cold --at vdd=3.6 --at
worst_phase=1 --samples 0`). The deck now runs once. In worst_phase mode
it stops when rst_n passes half of vcore, alters the clock source so that
its first rising edge comes one period less 2 ns later, and resumes.
