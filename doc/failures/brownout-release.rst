Reset released on the return from a short brown-out
===================================================

The brownout deck powers the macro up, then drops VDD from its corner value
in 0.5 us to a depth between 0 and 2.5 V, rests there for 0.2 to 3 us and
brings it back in 1 us, with vcore steady, pd low and trim 0000. It reads the
highest rst_n from the start of each return until VDD passes the rising trip
point. On the circuit of commit f95bcc7
(`signoff sim signoff/taut_rail.toml brownout --corner CORNER --samples 0`)
rst_n rose to the full core rail on some returns at every corner:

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
(M33, M34) and a 3.5 MOhm rhigh resistor (R3). vdd_valid stays at vss until
VDD exceeds two hv PMOS thresholds, and the stack then needs one hv NMOS
threshold more. In a DC sweep of the stack against M3 the onset of
conduction lies at 1.77 V (tt), 2.15 V (ss_cold), 1.58 V (ss_hot), 1.78 V
(ff_cold) and 1.23 V (ff_hot), above the supply at which each corner's
headroom check clears ready, and sense is below 2 mV at 2.7 V at every
corner. The pull-down is a resistor, not a weak MOS, so vdd_valid falls with
VDD at any depth instead of holding a state of its own. M32, a switch on pd,
cuts the chain's 0.3 to 1.0 uA in power-down. With the fix the same command
reads at most 21 uV on every return at all five corners, and rst_n is high
again before each brown-out starts.
