Gate strap too near the comparator's vias
=========================================

The generator's joined-gate option, with gate contacts at the bottom only,
puts its Metal2 strap 0.15 um from the source and drain vias of the mirror
row, and the first comparator layout had seven M2.b errors there (DRC of a
scratch configuration of the comparator alone, outside CI). Each mirror gate
now has its own contact pad and stub down to its track, and the row is
clean.
