Bandgap held at vref of 1.92 V by its headroom replica
=======================================================

With the fast process at -40 C, VDD at 3.6 V and wcs passives, the loop
deck's operating point settled with vref at 1.92 V, base at 1.60 V, drive at
0.85 V and ready high. A transient started there stayed at 1.92 V for
100 us, so the comparator would have held rst_n low until power was cycled.

In that state QA is saturated (collector 0.84 V, base 1.60 V) and takes all
of Mpa's 6 uA, so drive sits below vref and Mo is off. Nothing pulls vref up
through Mo, yet vref stays high because the ready detector returns its
currents through vref. Mhr, a full Mpa unit on dm, fed 0.78 uA through Mhf
into vref and Mhk fed 0.53 uA through Mhm, against 0.36 uA of Mso and the
divider. Both are copies of the QB current, and QB's current grows with the
base, which is a fixed fraction of vref. More vref gave more current into
vref, a loop gain of about 1.5 at this crossing, held until Mhr entered
triode. The fast, cold MOS and the high rhigh resistance of the wcs
passives, which lightens the divider's load on vref, both raise that gain.
The headroom check saw Mpa far from triode and the start-up check saw the
core current above its threshold, so ready was high.

A deck with vref held by a voltage source, swept from 0.9 to 2.6 V, gives
the net current that the rest of the circuit puts into vref. At
ff_cold_passives_wcs it crossed zero at 1.19 V (stable), 1.67 V and 1.92 V
(stable), and reached +0.03 uA near 1.84 V. At ss_cold_3v6 and ss_cold it
stayed negative by only 0.08 and 0.17 uA.

Fix
---

The headroom replica carries half of an Mpa unit (Mhr 1/10 um, Mhk 0.6/10
um, Mhf and Mhm 0.5/12 um, at the former current densities), so the sweep's
net current above 1.3 V is at most -0.52 uA at every corner and crossing and
falls monotonically. A quarter unit gave -0.69 uA but charged hd four times
slower after pd release and moved rst_n's release at ss_cold from 13.8 us to
15.0 us, one clock cycle later in the wake-up. The half unit releases at
13.9 us.

A follower check also clears ready's delay whenever Mo is off. Mfo (4/4 um,
half of Mo, gate on drive and source on vref) holds fo at vref against 30 nA
from the bias (Mfk on pb, 1/24 um), and Mfq (gate on fo) sits in series with
Mhq. If anything but Mo holds vref up, fo rises, hq falls and ready falls
at once. With the old replica and this check alone, the state still
existed but ready fell within 10 ns of the forced start.

Test
----

The recovery bench starts the bandgap twice from forced node voltages, once
in the normal state and once in this one (vref 1.92 V, base 1.60 V, drive
0.85 V, ready high), and compares vref after 60 us. The rows second_state
(at most 0.2%) and ready_in_second_state (vref's largest error while ready
is high, at most 1%, from 0.2 us after the start) keep the case::

    signoff sim signoff/taut_rail.toml recovery --samples 0 -j 3 --out build/recovery
    signoff sim benches/crossings.toml recovery --corner ff_cold_passives_wcs --samples 0

.. list-table::
   :header-rows: 1

   * - run
     - before
     - after
   * - recovery, vref error at ff_cold_passives_wcs
     - 60.9%
     - 0.0003%
   * - recovery, worst vref error at the other 12 corners and crossings
     - 0.0004%
     - 0.0004%
   * - recovery, vref error while ready is high
     - 68% (ff_cold), 61.6% (ss_cold_3v6), 61.1% (ff_cold_passives_wcs)
     - at most 0.24% (ff_hot_3v0)
   * - loop, operating point at ff_cold_passives_wcs
     - vref 1.9232 V, no margin printed
     - vref 1.1952 V, 89.7 deg
   * - loop, phase margin at the five corners and eight crossings
     - 85.2 to 89.5 deg (12 of 13)
     - 88.3 to 91.5 deg

The before figures come from the recovery deck run outside CI on the
schematic of commit 3743c58 with the same corners. The loop figures come
from::

    signoff sim benches/crossings.toml loop --samples 0 -j 3 --out build/loop
