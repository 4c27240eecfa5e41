36 uA in power-down from a floating detector node
=================================================

The first schematic with the headroom replica drew 36.5 uA in power-down at
tt (supply bench). In pd the bias current is zero, so the pull-down Mhn of
node hq is off, and Mhq is off because hok is held at VDD: hq floated to
mid-supply and its logic inverter conducted from VDD to vss.

Fix: Mhd clamps hq to vss in pd, where Mhq is already off, so the clamp
fights nothing. The supply bench then read 0.0011 uA at tt and 0.0091 uA at
ff_hot. Every node of the bandgap was then listed with its pd state; all
are driven or float with no path from VDD.
