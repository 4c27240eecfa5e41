Power-on clear resistors cut by an edit of R3
=============================================

R3 of the VDD qualifier went from 19 bends to 4 by a substitution over the
level shifter's schematic that matched R1 and R2 of the power-on clear as
well, and commit 90da36a landed all three at 4 bends. R2 sets the detector's
threshold against M9, so at a fifth of its resistance under stayed near
0.6 V with vcore at 1.2 V, the detector never tripped, and rst_n was never
released. The vcore_ramp deck found it on the next run outside CI at the
five corners ("no release" in every case). R1 and R2 are back at 19 bends
(commit c1981d8). No sign-off run used the cut netlist; one delay run
outside CI did, and no figure comes from it.
