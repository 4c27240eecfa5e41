Filter capacitor clamped to 30 um
=================================

The kit's Magic generator, called through `magic::gencell`, checks its
parameters and cut the filter's 37.5 um cap_cmim to 30 um, a third less
capacitance and a shorter filter time constant than the schematic's. The
kit's deck allows a MIM of up to 5625 um2. The layout script makes every
device cell with `magic::gencell_makecell`, which skips that check, and LVS
now matches the capacitor's size.
