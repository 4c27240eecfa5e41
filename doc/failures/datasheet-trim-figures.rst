Trim figures of the hand-written datasheet
==========================================

When the datasheet was first generated from run X (`tclsh doc/datasheet.tcl`),
the generator computed the trim figures from the law in tcl/trim.tcl and they
differed from the hand-written page: one code step moves the trip point by
0.76% to 0.85%, not 0.71% to 0.89%, and the worst quantisation error is
12.0 mV, not 12.7 mV. The page also asked for a 0.5 mV/us ramp where the
trip bench measures at 1 mV/us. The page is now generated, and its trim
section takes every figure from the same procedures as the trim script.
