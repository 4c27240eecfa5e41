Metal2 area of a one-track net in the comparator
================================================

The first comparator layout gave the tail net, which has a single track, a
Metal2 stub shorter than the kit's minimum area, and the kit's deck flagged
M2.d there (DRC of a scratch configuration of the comparator alone, outside
CI). Nets with one track are now kept local to their devices, with no Metal2
stub of their own, and the cell is clean.
