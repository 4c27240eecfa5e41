Resistor implant lost by a second GDS write
===========================================

While the top cell was added, the script wrote the two leaf cells and then
the core from one Magic session. The second file came out without the pSD
over the rhigh and rppd units, so the pass that adds EXTBlock and nSD found
nothing to copy and the kit's deck refused the resistors. The script now
writes only build/layout/sense_core.gds, and the marker pass fails when a
resistor has no pSD over it, so that the same loss can't pass unseen.
