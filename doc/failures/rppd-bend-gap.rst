Open filter resistor from Magic's bent rppd
===========================================

The first divider layout failed the kit's Rppd.a, Rppd.b and Rppd.e rules on
the filter resistor, and extraction found it open (DRC of a scratch
configuration of the divider alone, `signoff run ... --only drc,lvs`,
outside CI). Magic's generator for a bent rppd leaves 0.13 um of poly out
between the last stripe and its contact head, so the body stops short of
its second terminal. The divider's procedure fills that gap at the R2 head.
The generator's l is given as 48.86 um, which extracts back as the
schematic's 48 um with b = 9 and ps = 0.18 um.
