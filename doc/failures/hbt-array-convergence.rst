HBT arrays stall the transient
==============================

With the 16 and 384 separate npn13G2 units of the bandgap, ngspice stopped
with 'timestep too small' on the first QB unit in many runs: during power-up
at ff_cold, ff_hot and tt, and in some slow ramps hundreds of microseconds
in. Tighter charge tolerance, more iterations per time point, the
trapezoidal method and gmin stepping did not cure it. Replacing the 368-unit
dummy HBT by a capacitor removed one source of the stall but not this one.

Not fixed yet. A few decks that had stalled ran through with reltol 1e-3
and a 1 TOhm shunt from every node to ground (rshunt), but a whole sign-off
run with those options lost 44 of 50 trip runs, against 24 of 50 in an
earlier run at reltol 1e-4 on the bandgap that still had its dummy HBT, so
the options stay at reltol 1e-4. Every row whose runs stall
is listed as pending with this cause.

Cause, found by the review of the first landing (finding R13 in the design
review): the HBT unit is not where the run fails. In the power-up runs that
the review reproduced, the start-up kick chatters at the moment of the stop:
sat_n turns the kick on and off 2 to 96 times with steps near 0.3 ns, and
the stc to st path does the same; every node of the solution turns to NaN
and ngspice names the array's first unit, only because it comes first (with
the units reordered, the name moved to another unit). The fix is a clean
kick, with hysteresis or latched off once the core current is established;
it is not built yet, and the rows that stall stay pending with this cause.

Where the runs stop after the power-down fix (run E in the README, from its
command logs and raw files; the raw files hold top-level nodes only):

- 27 of 50 trip runs stop 3 to 7 us into power-up, in the bandgap's HBT
  array; every ff_cold run that powers up stops 5.8 us in, the same way.
- The ss_cold cycle stops 0.47 us into the 2.7 to 3 V recovery step, with
  vref pushed from 1.204 to 1.358 V as VDD rises: vref follows the supply
  step, finding R15 in the design review.
- The ss_hot 10 ms ramp stops at VDD 2.03 V with ready still low, where the
  bandgap starts.
- The wake bench's operating point does not converge at ss_cold; not traced.

None of these is traced to a device yet; the bandgap repair of the next
issue takes them up.
