taut-rail datasheet
===================

taut-rail monitors the 3.3 V rail of an automotive LIN transceiver in IHP
SG13G2 and holds the 1.2 V core in reset while the rail is too low, while its
own reference is not ready, and during power-down. Its falling trip point is
2.85 V after a one-temperature trim, and a valid flag follows the release of
reset by seven clock cycles.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - domain
     - direction
     - function
   * - vdd
     - supply
     - in
     - monitored rail, 3.0 to 3.6 V in operation, supplies every analog block
   * - vss
     - ground
     - in
     - common ground
   * - vcore
     - supply
     - in
     - 1.2 V core rail, supplies the output buffer and the sequencer
   * - pd
     - vdd
     - in
     - power-down, active high
   * - trim[3:0]
     - vdd
     - in
     - static trim code, two's complement, 0000 is the untrimmed point
   * - clk
     - vcore
     - in
     - 1 MHz clock for the sequencer
   * - rst_n
     - vcore
     - out
     - reset, active low
   * - valid
     - vcore
     - out
     - valid flag, active high

Operation
---------

A resistor divider of 297 rhigh units scales VDD onto the tap vtap, which the
comparator holds against the bandgap's 1.2 V reference. While VDD is above
the falling trip point, vdd_ok is high, the level shifter's hv NMOS stack
pulls its node low and rst_n is high. When VDD falls below the trip point,
vdd_ok falls, rst_n falls, and the sequencer clears valid at once. vdd_ok
low also shorts the four units at the bottom of the string, so VDD must rise
by the hysteresis before reset is released again.

The comparator holds vdd_ok low until the bandgap asserts ready, and ready
waits until vref is in regulation and settled. rst_n is therefore low whenever
the supply is absent or starved. The level shifter takes ready through two hv
inverters whose threshold lies at 0.59 to 0.68 of VDD over the corners, so
rst_n is released only once ready is well above half of VDD. A power-on clear
on vcore holds rst_n low while the core rail rises. After rst_n rises, the
sequencer synchronises the release over two clock edges and counts five more
before valid rises.

A fast brown-out can leave vdd_ok and ready reading high at a VDD too low for
their own logic, and both rise with VDD when it returns. A third hv NMOS at
the foot of the stack is therefore gated by a chain of two hv PMOS diodes
from VDD, which keeps the stack off below 1.4 to 2.3 V of VDD over the
corners (a DC sweep, doc/failures/brownout-release.rst), above the supply at which the bandgap's headroom check clears
ready. The chain has no state of its own, so brown-outs of any depth and
length find reset asserted on the return.

pd high opens the divider at its VDD end, clamps the tap to vss, switches off
the bias generator and the bandgap, and forces vdd_ok and ready low. Only
leakage remains. After pd falls the tap rises from 0 V, so the comparator can
only pass its rising threshold.

Trim procedure
--------------

The trim code is chosen once, at 27 C, from the falling trip point measured
with code 0000:

1. Set trim[3:0] to 0000, power up, and ramp VDD down slowly (0.5 mV/us or
   slower) through the trip point. Record VDD where rst_n falls: trip(0).
2. Run ``tclsh tcl/trim.tcl TRIP`` with that value. The script inverts the
   divider's ratio law, trip(c) = trip(0) / (1 - c / 125), where c is the
   code as a signed number (-8 to 7), and prints the code whose predicted
   trip point lies nearest to 2.85 V, its bits and the predicted trip point.
   A trip point outside the range that the codes can reach is clamped to the
   nearest end, and the script says so.
3. Program the printed bits on trim[3:0].

One code step moves the trip point by 0.71% to 0.89% (one divider unit out
of the 118 to 133 below the tap), so the quantisation error is at most
12.7 mV at VDD.

Characteristics
---------------

The characteristics measured so far are listed, with the runs that made
them, in the README's table of results. The trip-point, hysteresis and
detection-delay rows are met at every corner on the extracted core, with
the bandgap, the bias and the level shifter as schematics (run V). The
core's layout is described in doc/core_layout.rst.
