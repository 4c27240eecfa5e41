Bandgap current in power-down
=============================

After a power-up from 0 V, the bandgap drew 1.44 to 1.50 uA in power-down
at tt (supply bench and the tt cycle of run A in the README), above the
1 uA that the macro may draw. A slow tail of the VDD-ramp detector was
suspected first and a pd switch was put on its diode node, but the current
stayed.

The path was the headroom detector. Mhp has its source on VDD and its gate
on vref, which falls to 0 V in power-down, so it was fully on into node hr
while the pd clamp Mhd held hr at vss. A 20 um long device at VGS = -3.3 V
still passes about 1.4 uA.

Fix: a pd switch (Mhs) in Mhp's source, so that the clamp no longer works
against a device that is on. The supply bench then reads 0.0012 uA in
power-down at tt and 0.0099 uA at ff_hot (runs C1 and C2 in the README).
