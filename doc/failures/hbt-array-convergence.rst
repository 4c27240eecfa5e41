Runs stop with every node at NaN
================================

Many transients stop with 'timestep too small'. At the moment of the stop
every node of ngspice's solution is NaN (`set ngdebug` shows it), and the
device or node that ngspice names (the first HBT unit, node vdd, node
xdut.xshift.sense) is only the first that it checked.

First landing. With the 16 and 384 separate HBT units, the stops came during
power-up in 27 of 50 trip runs and at ff_cold in every bench. The review of
that landing found the start-up kick switching on and off 2 to 96 times at
those moments (finding R13 of the design review). Tighter charge tolerance,
more iterations, the trapezoidal method, gmin stepping and reltol 1e-3 with
a 1 TOhm shunt did not cure it.

Second bandgap. The kick is now continuous and has no gain stage, and the
power-up stops are gone: every power-up of the startup, supply, stress,
ramp, delay, psrr and step decks ran through at the five corners. Stops
remain at other sharp events, each at a point where the solution had been
taken in calm, even steps just before:

- The comparator's snap through its hysteresis loop on the trip bench's slow
  ramps: 2 or 3 of 10 samples at tt with a 500 ns maximum step. A 100 ns
  maximum step (the snap's time constant is near 1 us) gave 10 of 10, then
  2 of 10 again once the 27 C window was widened to 140 mV.
- The ready delay's latch (Mfb) at power-up, 14.2 us into the cycle bench's
  first run at tt. Without the latch the same deck ran through; the latch
  was removed, since the delay node only needs to rise.
- Clock edges of the sequencer's flip-flops: the wake deck at ss_cold
  (37.5 us) and the cycle bench at tt (322.5 us). The wake deck ran through
  with the sequencer replaced by its pin load.

What was tried on copies of the failing decks, to learn and not to adopt:
any change that moves the currents (the HBT model's weak avalanche switched
off, a Gummel-Poon stand-in for the HBT, the cascode replica 0.25 V higher)
moved or removed the stop, and changes that leave the trajectory alone
(substrate network, thermal node, knee current) stopped at the same
picosecond. A larger gmin (1e-10) let the wake deck at ss_cold run through,
which points at a node with almost no conductance; the trapezoidal method
did not. The device that first turns NaN is not found yet. The project's
options stay at method=gear and reltol 1e-4, and every row whose runs stop
stands in signoff/pending with the place of its stop.

Repairs since. The sequencer's flip-flops stop ngspice on their own
(kit-flip-flop-stall.rst), and the analog benches now run those cells in
Icarus. The comparator's and the level shifter's weak pull-up strings had
inner nodes that jumped at low VDD and were part of the power-up stops
(weak-string-stall.rst); each is one long device now. In run K every deck
ran to its end at the five corners except three trimmed trip runs and the
ripple deck at ss_cold. ff_cold samples 2 and 4 stopped in a 100 ns step at
the deck's maximum, as the comparator's output stage began to switch on the
falling ramp. The ripple deck stopped 1.8 us into its power-up with VDD at
0.55 V, again in a step at the maximum (500 ns). On copies of those decks
with small offsets in the ramps, 2 of 16 trip ramps stopped at 100 ns and
none at 50 ns, and 7 of 12 ripple power-ups stopped at 500 ns and none at
200 ns. The trip deck now steps at most 50 ns and the ripple deck's power-up
200 ns, and in run O every deck ran to its end. No single device has been
shown to carry these stops.
