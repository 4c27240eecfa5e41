Power grid of the sequencer's flow on a small die
=================================================

The first runs of the stock flow on the sequencer (`bash flow/run.sh`, outside
CI) gave its 18 cells a die of a few tens of um, and the kit's power grid
stopped with PDN-0185: its top-metal straps need about 54 um in each
direction. The die is now 95 um square, which the grid fills, and the flow
routes with no violation.
