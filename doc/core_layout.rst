Layout of the core
==================

sense_core, the comparator with its trim divider, is the part of taut-rail
whose matching sets the trip point, so it is the part that is drawn.
layout/sense_core.tcl draws it in Magic from the kit's own device generators
and writes build/layout/sense_core.gds and the picture below (`make
layout`). The core measures 256.2 um by 108.8 um (27,869 um2). Figures on
this page come from run V, the CI run of commit ff22f15, and from `make
rules` and the extracted netlist of that commit.

.. image:: sense_core_layout.png

Floorplan
---------

The trim divider fills the west part, the comparator sits east of it, and an
11.7 um channel between them carries vdd, vss, pd, vtap and vdd_ok. vtap
crosses the channel as one straight Metal3 line, level with the comparator's
input, and vdd_ok runs apart from the comparator's inputs. Every port is a
labelled Metal2 pin on the south edge, at the foot of its channel track.

.. list-table::
   :header-rows: 1

   * - pin
     - x (um)
   * - trim3, trim2, trim1, trim0
     - 133.35, 134.15, 134.95, 135.75
   * - vdd_ok, pd
     - 136.55, 137.35
   * - vdd, vss (1 um wide)
     - 138.5, 140.0
   * - vref, ib, ready
     - 141.15, 141.95, 142.75

Divider
-------

The 297 rhigh units of 2 um by 5.2 um lie in 11 rows of 27, in the string's
order, each unit beside the next and each row turning where the last one
ends. Every row has a dummy unit at both ends, with both heads on vss, so
that the end units see the same neighbours as the rest. The taps u118 to
u133 all fall in row 4, and each tap line drops straight down from its
column to the mux below the array, in order. The mux is a binary tree of hv
NMOS pass pairs, one row per trim bit, with the trim and vdd_ok inverters
in one NWell east of it. The hysteresis switch M2 sits under the array.
The filter's rppd (48 um, 9 bends), the 37.5 um cap_cmim with its bottom
plate on the vss ring, the vtap clamp M38 and the pd switch M1 in its own
NWell form a column east of the array. A substrate ring around the divider
and a tie strip between the array and the mux keep every N+ area within
12.85 um of a tie.

LVS merges the series units and does not compare resistor bodies, so it
can't tell on which unit a tap is drawn. A mux drawn one unit up the string
passes LVS, and it would move the untrimmed trip point by one trim step.
layout/string_taps.tcl walks the extracted string from vss and checks that
the MOS devices touch it at units 4 (hysteresis switch), 118 to 133 (mux)
and 297 (pd switch), positions that it reads from the string's generator.
CI runs it on the drawn core, and the fault mux_taps_shifted of
signoff/sense_core.toml is that slip.

Comparator
----------

The NMOS are in the lower half of the comparator, over a substrate tie
strip, and the PMOS in one NWell above them, tied to vdd at its bottom and
top. Each matched device is split into equal fingers, and each row has a
dummy at both ends, shorted to its rail so that LVS drops it.

.. list-table::
   :header-rows: 1

   * - row
     - order
     - finger (W / L)
   * - input pair
     - D M3 M4 M4 M3 D
     - 4 um / 2 um
   * - tail and mirrors
     - D M0 M2 M2 M12 M12 M10 D
     - 2 um / 4 um
   * - diode loads
     - D M5 M6 M6 M5 D
     - 1.25 um / 2 um
   * - cross-coupled loads
     - D M7 M8 M8 M7 D
     - 1 um / 2 um

The mirror row shares one diffusion, so its order is fixed and it is not
common-centroid. M13, a single 100 um gate, runs along the top and sets the
comparator's width of 112.3 um.

Extraction
----------

Magic's extraction holds 1253 fF of wiring capacitance, of which 516 fF sit
on the bodies of the 320 resistors as floating nodes. The kit's resistor
model already carries that capacitance, and ngspice could not finish a run
with those nodes in it (doc/failures/extracted-resistor-bodies.rst), so
layout/resistor_bodies.tcl takes them out and every bench simulates the
remaining netlist, build/layout/sense_core.spice. On it, the comparator's
input vtap carries 27.1 fF, vref 24.6 fF, vdd_ok 43.7 fF, and the load nodes
31.8 fF and 33.6 fF.

At tt without mismatch (`signoff sim signoff/taut_rail.toml trip --corner tt
--samples 0`), the untrimmed falling trip point reads 2.8472 V on the
extraction against 2.8475 V on the schematic, and the hysteresis 59.93 mV
against 57.94 mV. The cause of the 2 mV was not looked into.

Checks
------

`signoff run signoff/sense_core.toml` runs the kit's DRC deck and LVS on the
core, simulates the core alone over 10 mismatch samples at every corner
(core_hysteresis), and plants two faults: a substrate tie left out of the
comparator's rows, which DRC's LU.b catches, and the shifted mux. Its
limits are the project's own until the lock holds a file of that name.
layout/rules.tcl measures LU.b and the wide-metal spacing apart from the
kit's deck (`make rules`). On the drawn core the farthest N+ point lies
12.85 um from a tie, and the smallest space beside a wide line is 0.30 um on
Metal1 and 0.50 um on Metal2.
