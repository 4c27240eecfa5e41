rst_n follows a returning core rail while ready is low
======================================================

The cycle bench turns vcore off from 351 to 367 us with VDD up and releases
pd at 360 us, so the bandgap is still starting (ready low) when vcore comes
back in 1 us. In run J at ss_cold rst_n rose with vcore to 0.57 V at
367.52 us and fell again when vcore passed about 0.9 V.

Two things lined up. With ready low the stack is off and only M3 can lift
sense, but at ss_cold M3 barely conducts with vcore near 0.5 V, so sense
lagged near 0 V and held rose with vcore. The power-on clear did not hold
rst_n either: its capacitor node (clear) had kept 0.32 V through the 16 us
without vcore, because the diode M11 stops discharging it near one
threshold, and 0.32 V already reads as powered once vcore passes about
0.5 V.

Fix: C3, 20 fF from sense to vcore, lifts sense with the rail, so held stays
low while the stack is off. In the same deck rst_n stays below 0.8 mV. The
power-on clear's residual charge, on which the release rests when ready and
vdd_ok are high, was left for finding R36 and is repaired as
core-rail-dropout.rst describes.
