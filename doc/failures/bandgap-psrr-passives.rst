vref ripple from the bias mirror and the ready delay
====================================================

The psrr deck read 35.0 dB with the slow process at 125 C and bcs passives,
and 39.7 dB at -40 C, against the project's own 40 dB. At the five corners it
read 41.0 to 49.8 dB, and after the repair of the second state (half-unit
headroom replica and the follower check) 39.2 dB at ff_cold and 38.6 dB at
ff_cold_3v0 and ff_hot_3v0. Two paths let VDD ripple through at 1 MHz, where
the loop, crossing over near 150 kHz, no longer corrects vref.

Bias mirror
-----------

The bias cell's PMOS gate node pg is a diode (Mp1) loaded by four 2/8 um
gates to VDD, and by the drain of Mn2, eight 20 um wide units, to vss. At
1 MHz that drain capacitance holds pg back from VDD, so every PMOS copy of
the bias current ripples. In an ac copy of the bandgap and bias at
ss_hot_passives_bcs, ib_bg moved 71 mV per volt of VDD at 1 MHz, and Mso and
the cascode replica Mrp carried 290 and 140 nA per volt out of and into
vref. The comparator takes ib_cmp from the same node.

Fix: Cp, 11 um square of cap_cmim (about 180 fF) from VDD to pg. It delays
the bias start after pd release by about 0.06 us at ss_cold.

Ready delay
-----------

Mch, which charges the delay capacitor, has its gate on the mirror node dm.
Once ready is high, dly sits at VDD and Mch is in triode, so its whole gate
area couples dm to dly, and Cd (0.9 pF to vss) holds dly still at 1 MHz. dm
then lagged VDD: Mpa's source-gate voltage rippled 23 mV per volt at
ss_hot_passives_bcs, and Mpa (17 uS) put 0.42 uA per volt into drive. In the
ac copy, driving Mch's gate from an ideal copy of dm raised the rejection at
drive by 4.8 dB and at vref by 3.1 dB.

Fix: Msd (0.5/0.45 um PMOS, gate on ready) opens between Mch and dly once
ready is high, so Mch's drain follows VDD and its gate no longer loads dm.
Mkeep (0.5/10 um PMOS, gate on rdy_n) then holds dly at VDD. It is weak, so
Mda, Mde and Mdc still clear the delay at once. Until ready rises, Mch
charges dly as before, and rst_n's release after pd release at ss_cold moved
from 13.93 to 14.00 us with both fixes.

Trials that were dropped
------------------------

A capacitor from vref to vss filters drive's ripple and lowers vref's
impedance (5 pF gave 5 dB in the ac copy, 10 pF 10 dB, with 71 to 76 and 59
to 64 degrees of phase margin), but vref can only fall through Mso and the
divider, about 1 uA. With 5 pF the start-up overshoot decayed so slowly at
ss_cold_3v6 that the follower check held ready low 7 us longer. A larger Cc
(5.3 pF) or Cm (300 fF) gave 1.5 to 3.3 dB each but delayed ready by 0.6 to
0.8 us at ss_cold, where the wake-up has about one clock cycle in hand.
Shorter Mhq and Mfq lowered the rejection.

Figures
-------

The psrr deck applies 100 mV peak to peak at 1 MHz from 50 us. Figures are
in dB, from the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - before (3743c58)
     - second state repaired (47d913e)
     - with Cp and Msd
   * - tt
     - 49.2
     - 41.4
     - 48.9
   * - ss_cold
     - 49.8
     - 43.7
     - 49.8
   * - ss_hot
     - 41.0
     - 43.8
     - 54.0
   * - ff_cold
     - 41.0
     - 39.2
     - 46.6
   * - ff_hot
     - 42.1
     - 39.4
     - 47.1
   * - ss_hot_3v6
     - 43.6
     - 44.8
     - 50.1
   * - ss_cold_3v6
     - 50.5
     - 44.6
     - 49.2
   * - ff_cold_3v0
     - 40.2
     - 38.6
     - 45.8
   * - ff_hot_3v0
     - 40.8
     - 38.6
     - 45.9
   * - ss_cold_passives_bcs
     - 39.7
     - 38.0
     - 44.1
   * - ss_hot_passives_bcs
     - 35.0
     - 36.7
     - 42.3
   * - ff_cold_passives_wcs
     - 50.4
     - 45.3
     - 49.8
   * - ff_hot_passives_wcs
     - 42.5
     - 45.8
     - 50.2

Either fix alone falls short at the passives crossings. Msd alone read 40.1
dB at ss_hot_passives_bcs and 41.2 dB at ss_cold_passives_bcs, and Cp alone
38.0 and 39.8 dB, the other corners 40.3 dB or more.

The last column comes from::

    signoff sim signoff/taut_rail.toml psrr --samples 0 -j 3 --out build/psrr
    signoff sim benches/crossings.toml psrr --corner CROSSING --samples 0 --out build/psrr_CROSSING

and the two before it from the same decks, run outside CI on the earlier
netlists.

Stops in the stress deck
------------------------

With both fixes, the stress deck at the crossings stopped twice with every
node of the solution at NaN, naming QA's first unit. At ff_cold_3v0 it
stopped 9.66 us into its 10 us ramp (VDD 2.90 V), and at
ff_cold_passives_wcs 100.8 us into its first run, 9.8 us after VDD returned
from the brown-out. A copy of the first run with 2 ns steps passed, and
between 9.55 and 9.85 us no node moved faster than hok (9.6 V/us) and hd
(7.5 V/us), which rises into Mhf's clamp as Mhr turns on. No switching loop
was found. The same deck with its ramp moved in small steps stopped in 1 of
80 ramps from 9.0 to 11.0 us (only the 10.0 us ramp) and in 0 of 32 ramps
from 96 to 104 us, against 0 of 80 and 2 of 32 (near VDD = 0.44 V) for the
circuit of 3743c58. The second set moved the ramp of the second run, not the
part of the first run where ff_cold_passives_wcs stops. Both stops are failed
Newton steps that ngspice carries into its retries (crossing-stops.rst).
