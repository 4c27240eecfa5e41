Trip bench stopped on the extracted comparator's first edge
===========================================================

The first CI run on the extracted core (run U, `bash .ci/run` on a clean
clone of commit 4c4d813) ended SIGNOFF FAIL: the trip bench's untrimmed run
at 27 C stopped ngspice in sample 10 at ff_cold and at ff_hot with
'timestep too small' at 15.54 us, as vdd_ok began its first rise after
ready. Every other run of the 50 finished.

Cause
-----

When ready rises, the comparator's output stage is enabled and the
cross-coupled loads regenerate. The extracted load nodes carry 32 to 34 fF
of wiring, and at the fast corners the snap builds up over a few hundred
ns before vdd_ok rises in about 1 ns. The untrimmed run took steps of up to
100 ns, so Newton met the onset of the snap inside one step and failed
there, as the trimmed run had done on the schematic at ff_cold before its
steps were cut to 50 ns. The same deck rerun alone stopped at the same time
with 100 ns steps, and went through the edge with 50 ns, the steps then
shrinking from 43 ns to 0.3 ns across the snap.

Fix
---

Both runs of the trip bench now take at most 50 ns steps. The 10 samples at
ff_cold and at ff_hot then finished (`signoff sim signoff/taut_rail.toml trip
--corner ff_cold` and `--corner ff_hot`, commit 4c4d813 with the change).
