Reset released on the return from a short brown-out
===================================================

The brownout deck powers the macro up, then drops VDD from its corner value
in 0.5 us to a depth between 0 and 2.5 V, rests there for 0.2 to 3 us and
brings it back in 1 us, with vcore steady, pd low and trim 0000. It reads the
highest rst_n from the start of each return until VDD passes the rising trip
point. On the circuit of commit f95bcc7, with the deck's first eight
brown-outs (`signoff sim signoff/taut_rail.toml brownout --corner CORNER
--samples 0`), rst_n rose to the full core rail on some returns at every
corner:

.. list-table::
   :header-rows: 1

   * - corner
     - returns that released rst_n
     - highest rst_n
   * - tt
     - 0.6 V (2 us and 0.2 us rests), 0.3 V
     - 1.202 V
   * - ss_cold
     - 0.6 V (both), 0.3 V
     - 1.083 V
   * - ss_hot
     - 0.6 V (0.2 us rest), 0.3 V
     - 1.081 V
   * - ff_cold
     - 0.6 V (both), 0.3 V
     - 1.321 V
   * - ff_hot
     - 0.6 V (0.2 us rest), 0.3 V
     - 1.322 V

Cause
-----

VDD falls faster than the VDD-side logic can act. vdd_ok and ready keep
their high state on node capacitance and read at VDD while VDD rests near
0.6 V, and they rise with VDD on the return. The hv stack conducts from
about 0.7 V of VDD, well before the bandgap's headroom check clears ready
(about 1.1 V at tt and 1.5 V at ss_cold on the return). For that time sense
is pulled low and rst_n follows vcore. A brown-out to 0 V empties both nodes
and reads correctly. Brown-outs to 1.2 V and above leave the logic defined.

Fix
---

A third hv NMOS, M35, sits at the bottom of the stack with its gate on
vdd_valid, the foot of a chain from VDD of two diode-connected hv PMOS
(M33, M34) and an rhigh resistor (R3) to vss. vdd_valid stays at vss until
VDD exceeds two hv PMOS thresholds, and the stack then needs one hv NMOS
threshold more. In a DC sweep of the chain and the stack against M3 (a
scratch deck run outside CI at the kit's corners, not committed) the onset
of conduction lies at 1.94 V (tt), 2.29 V (ss_cold), 1.79 V (ss_hot), 1.93 V
(ff_cold) and 1.44 V (ff_hot), and at 1.36 to 1.89 V with the passives
crossed, above the supply at which each corner's headroom check clears
ready. sense is below 2 mV at 2.7 V at every corner. The pull-down is a
resistor, not a weak MOS, so vdd_valid falls with VDD at any depth instead
of holding a state of its own. M32, a switch on pd, cuts the chain's 1.1 to
3.2 uA (at 3.0 V) in power-down.

The first sizing had R3 at 3.4 MOhm, for 0.3 to 1.0 uA. The review of the
qualifier found that the resistor's own substrate capacitance, about 50 fF
at each end, then sets vdd_valid's fall to 0.17 to 0.47 us. In its reduced
bench, with vdd_ok and ready held high, a fall to 0.6 V in 0.1 us with a
0.2 us rest left rst_n high at ff_hot and ss_hot. R3 is now 0.85 MOhm, a
fifth of the length, which brings that fall to tens of ns. With the macro's
own vdd_ok and ready the deck's 0.1 us fall with a 0.2 us rest passes at
ss_hot and ff_hot with either resistor (the same command, outside CI), so the deck does not tell them
apart.

With the fix run T reads at most 20.8 uV on every return at all five
corners (row reset_held_brownout), and rst_n is high again before each
brown-out starts.

A brown-out shorter than the detection delay can pass without a reset. Once
the stack opens, M3 lifts sense in 0.1 to 0.2 us, so the deck's rests are
at least 0.2 us long.
