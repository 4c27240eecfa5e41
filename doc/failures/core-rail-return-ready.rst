Power-on clear kept when ready is low through a core rail dropout
================================================================

The vcore_ramp deck now also drops vcore with ready low, from 1 us before the
fall, and raises ready at 0.3 or 0.7 of a 1 us or 10 us return, or 5 us
after a 10 us return. On the circuit of commit c1981d8
(`signoff sim signoff/taut_rail.toml vcore_ramp --corner CORNER --samples 0`
with the new deck) rst_n rose at 0.724 V of vcore at ff_cold with ready
rising at 0.3 of a 10 us return, and at tt it rose twice in both 10 us cases,
once while ready was still low.

Cause
-----

M31, the switch that feeds M28's current to core_off, had its gate on
ready_n, so that the discharge drew nothing in power-down. With ready low
through the dropout M31 was off, core_off stayed low and M30 never emptied
C1 or over. The detector was not re-armed, and on the return the power-on
clear read its own residual charge as powered, as it did before R36 was
repaired. Only the stack held rst_n, and it let go as soon as ready rose.

Fix
---

M31's gate is on pd. The discharge then works whenever the macro is out of
power-down, whatever ready does, and it is still off in power-down. M28
draws its 0.17 to 0.48 uA in the same states as before, because ready is
high in operation. The same command on commit 829b5d6 reads every case with
one release, none while ready is low:

.. list-table::
   :header-rows: 1

   * - corner
     - release_v
     - 1 ms ramp
     - 10 us returns, ready at 0.3 and 0.7
     - 1 ms ramp with 20 mV of 1 MHz ripple
   * - tt
     - 0.841 V
     - 0.847 V
     - 1.063 V
     - 0.841 V, one release
   * - ss_cold
     - 0.865 V
     - 0.878 V
     - 1.080 V
     - 0.865 V, one release
   * - ss_hot
     - 0.851 V
     - 0.861 V
     - 1.080 V
     - 0.851 V, one release
   * - ff_cold
     - 0.822 V
     - 0.822 V
     - 0.997 V
     - 0.825 V, one release
   * - ff_hot
     - 0.903 V
     - 0.903 V
     - 1.060 V
     - 0.906 V, one release

The deck takes 100 ns steps through each dropout and its return, a
thousandth of each plain ramp, and 50 ns on the rippled ramp so that it
follows the ripple. This detector releases 1 to 2 us after its threshold,
so the 1 us returns read the full rail, and a 10 us return is read to about
12 mV. With 20 ns steps the deck stopped at ss_cold on the return of the
200 us dropout, as clear passed the threshold of M12 and M13. The deck takes
15 to 16 s per corner.

Over 10 mismatch samples (`signoff sim signoff/taut_rail.toml vcore_ramp
--corner CORNER --samples 10`, commits 84de954 and e3310a5, whose level
shifter and deck are the same) release_v has a mean and sigma of 0.841 V and
8.7 mV at tt, 0.851 V and 8.6 mV at ss_hot, 0.821 V and 7.5 mV at ff_cold,
and 0.902 V and 17.4 mV at ff_hot, so mean and 3 sigma lie within 0.798 to
0.954 V there. At ss_cold 5 of the 10 samples stopped ngspice at 10.47 us,
on the 10 us ramp just as the power-on clear snapped, so its 3 sigma is not
shown. The row runs no samples, so CI does not meet these stops.

Still open
----------

The detector's threshold is still set by R2 (rhigh) against M9 (hv NMOS), so
the crossings of passives against transistors read 1.018 V
(ss_hot_passives_bcs) and 0.748 V (ff_hot_passives_wcs) with this deck on
commit 829b5d6
(`signoff sim benches/crossings.toml vcore_ramp --corner CROSSING --samples
0`).

A detector that compares vcore with 0.7 of vref in the VDD domain, with its
hysteresis switched as a mirror leg inside the comparator, was built and
reviewed (rows R52 to R55 of the design review), and is not in the macro. On
commit 6ddcb37 of its branch it read 0.832 to 0.856 V on ramps at every
corner and at both crossings. Its
vcore_ramp deck first stopped at ff_cold as vcore passed the threshold on a
1 us return. The cause was a floating node between the two series PMOS of
the NOR that gates ready, which Newton's iterates threw to hundreds of
volts. An NMOS that ties it to vss while the upper PMOS is off removed that
stop. The deck's breakpoint windows were then found to have set no
breakpoints after their first period, because ngspice drops them for a
pulse of zero width. With working windows, about 1 ns apart through each
1 us return (commit 20410cc of its branch), every corner, both crossings and
10 mismatch samples at tt and at ff_cold finished, and release_v read 0.824
to 0.844 V. The deck then took
about 3 min of CPU per corner, the detector's decision chain still needs
those steps to converge, and its mismatch run was not repeated with them.

The detector of two hv NMOS with rhigh that an earlier repair had built
needed 5 ns steps in its dropout runs. Its decks were not kept, so that was
not reproduced. A variant of the vref detector with 2.5 fF from core_low
back to its reference, for a sharper snap, stopped ngspice at 100 ns steps
at the onset of the snap and passed at 20 and 5 ns, so positive feedback
closed through a capacitor onto a high-impedance node is the likely cause.
Both detectors here keep their feedback resistive or in current.

The branch that held the vref detector was local to an earlier working copy
and is not in the repository, so its commits named above can't be checked
out; this note is its record.
