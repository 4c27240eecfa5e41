Power-on clear kept through a core rail dropout
===============================================

The vcore_ramp deck drops vcore from its settled value to 0 V in 1 us with
VDD up and ready and vdd_ok high. It holds the rail off for 2, 16 or 200 us,
brings it back in 1 or 10 us, and reads the vcore at which rst_n rises. The
deck counts from 0.3 V of the returning rail, because rst_n drifts above half
of vcore below that, and a figure of 0.30 V means that rst_n already stood
above half of vcore there.

Cause
-----

Once vcore is gone no core device has gate drive. The diode M11 stops
emptying C1 about one threshold above the rail, so clear kept 0.19 V at tt
and 0.32 V at ss_cold after 16 us (0.015 V at ff_hot, where leakage empties
it). over keeps the same charge through R1, so the detector does not re-arm
either. On the return M12 to M15 read the residual as powered while the rail
is still low, and with the stack on rst_n follows vcore. Before the repair,
`signoff sim signoff/taut_rail.toml vcore_ramp --corner CORNER` at each
corner on commit 07c63c7 read:

.. list-table::
   :header-rows: 1

   * - corner
     - 16 us dropout, 1 us return
     - release_v, all cases
   * - tt
     - 0.371 V
     - 0.30 V
   * - ss_cold
     - 0.497 V
     - 0.30 V
   * - ss_hot
     - 0.341 V
     - 0.30 V
   * - ff_cold
     - 0.364 V
     - 0.30 V
   * - ff_hot
     - 1.320 V
     - 0.903 V

At the four failing corners the 10 us return after the 2 us dropout read
0.30 V. Even the 0.11 V left on clear after 200 us at tt was read as powered
near 0.3 V of a 10 us return.

Fix
---

The vdd side now watches the rail. M29, an hv NMOS of 1/0.45 um with its gate
on vcore, holds core_off low against M28, an hv PMOS of 0.3/100 um with its
gate on vss, fed through the switch M31 (hv PMOS, 0.3/0.45 um, gate on
ready_n). M30, an hv NMOS of 0.3/0.45 um on core_off, empties C1 and, through
R1, the node over, so the detector re-arms before the rail returns. core_off
rises once vcore falls under 0.40 to 0.68 V and falls again at 0.54 to 0.75 V
of a 1 us return, below the detector's trip point of 0.82 to 0.90 V at every
corner. clear is below 50 mV within 0.75 us of the start of the fall, and
clear and over are below 1 uV at the end of a 2 us dropout.

M28 draws 0.17 to 0.48 uA from VDD while ready is high and vcore is up. In
power-down ready is low and M31 is off. The supply deck
(`signoff sim signoff/taut_rail.toml supply`) reads 17.02 uA of active
current at tt, against 16.73 uA on the same deck before the repair, and
9.37 nA in power-down at ff_hot, of which 0.34 nA is in the level shifter
(0.18 nA in run O).

Two earlier drafts stopped ngspice. With M28's gate on ready_n, its channel
charge lifted core_off to 4.4 V on entry to power-down, and the supply deck
and the cycle bench at tt stopped on that edge (60.016 us and 110.016 us).
With M31 between vdd and M28, the source of M28 sat 4.5 mV below its body,
and the vcore_ramp deck at ss_cold stopped on its 10 us returns with every
node NaN, just as powered began to rise. No node of the circuit moved fast at
that moment, and the stop went away with M28's body on its source or with M31
shorted. With the switch between M28 and core_off neither stop recurs, and
core_off moves by 3.4 mV on entry to power-down.

The same command on commit 7c383c5 reads every dropout as a ramp from 0 V.
rst_n rises at the full rail on 1 us returns and at the 10 us ramp's figure on
10 us returns, and release_v is again the 1 ms ramp's figure:

.. list-table::
   :header-rows: 1

   * - corner
     - 16 us dropout, 1 us return
     - release_v, all cases
   * - tt
     - 1.200 V
     - 0.847 V
   * - ss_cold
     - 1.080 V
     - 0.877 V
   * - ss_hot
     - 1.080 V
     - 0.861 V
   * - ff_cold
     - 1.320 V
     - 0.822 V
   * - ff_hot
     - 1.320 V
     - 0.903 V

Remaining case
--------------

With ready low through the dropout M31 is off, so clear and over keep their
charge and only the stack holds rst_n. If ready then rises while the
returning rail is between about 0.4 V and the detector's trip point, rst_n
rises early. A hand deck with a 10 us return and ready rising at several
moments of it read releases as low as 0.49 V at tt and 0.54 V at ff_cold.
No bench covers this case yet.
