Stops at the crossings are failed Newton steps that ngspice carries into its retries
====================================================================================

Four runs at the crossings (doc/crossings.rst) stop with 'timestep too small'
and every node at NaN. In each, ngspice takes an ordinary switching event of
the macro in one time step, Newton's iteration on that step does not converge
in its 100 iterations, and every shorter retry then starts from the last
failed iterate and turns to NaN. No circuit fault was found at any of the four
events.

Where the runs stop
-------------------

.. list-table::
   :header-rows: 1

   * - run
     - stop
     - VDD
     - event
     - failing step
   * - stress, ff_cold_3v0
     - 9.664 us, first run
     - 2.90 V, rising on the 10 us power-up
     - the bandgap's headroom check clears (hd into Mhf's clamp, hok, hq)
     - 200 ns, the deck's largest
   * - stress, ff_cold_passives_wcs
     - 100.834 us, first run
     - 3.6 V, 9.8 us after its return from the 2.0 V brown-out
     - ready rises at the end of the ready delay (dly, rdy_n, ready, chx)
     - 153 ns
   * - slowramp, ff_cold_3v0
     - 10.4169 ms, 0.5 mV/us section
     - 2.849 V, at the falling trip point
     - the comparator's output crosses mid-rail (second, out_n, vdd_ok, vdd_ok_n)
     - 183 ns
   * - slowramp, ff_hot_passives_wcs
     - 15.1842 ms, 10 ms ramp down
     - 2.418 V, 0.4 V below the falling trip point
     - the headroom check drops ready (hok, hq, hq_n, Mde on dly)
     - 340 ns

The second stress stop is in the deck's first run, with its pd pulse and
brown-out, and not on the 100 us ramp of its second run. The second slowramp
stop is not at the trip point. The comparator has held reset there for 1.1 ms,
and the bandgap's headroom check is clearing ready.

In the last accepted points before each stop every node is inside its rails
and nothing oscillates. The slowramp at ff_cold_3v0 had already failed one
667 ns step 0.47 us earlier and recovered at an eighth of it, and the slowramp
at ff_hot_passives_wcs failed one 1 us step 0.75 us earlier and recovered the
same way.

Inside the failing step
-----------------------

The Newton iterates were read with an OSDI probe (tests/cases/newton_probe.va,
compiled with OpenVAF). Its instances are connected to the deck's nodes by
their flat names (xdut.xbandgap.hd) and print the voltages of their eight nodes
at each evaluation, so each line is one Newton iterate. The probe adds no
matrix entries, and every run stopped at the same time with it as without it.
The device states are PSP's operating-point values ([ids], [vgs], [vds],
[vth]) saved in the same copies. The probe is compiled with
``openvaf tests/cases/newton_probe.va -o build/newton_probe.osdi``, loaded with
an ``osdi`` line in the run folder's .spiceinit, and placed in the deck as:

.. code-block:: spice

   .model newton_probe newton_probe start=9.66u
   nprobe1 vdd xdut.vref xdut.xbandgap.hd xdut.xbandgap.hok xdut.xbandgap.hq
   + xdut.xbandgap.hq_n xdut.xbandgap.fq xdut.xbandgap.dly newton_probe

- Stress at ff_cold_3v0. Mhr carries 118 nA (saturated) into hd, which
  rises at 7.5 V/us, while Mhf and Mhm are still below threshold (0.19 pA,
  vgs 0.62 V against a vth of 0.85 V raised by their source at vref). Mhk is
  in triode with 2.1 nA, so hok sits at VDD, and hq is held at 1 mV by Mhn
  (0.53 nA). The first iterate puts hd at 3.54 V with VDD at 2.96 V, the
  third puts hok at -3.98 V, and the fifth hq at 363 V and hq_n at -432 V.
- Stress at ff_cold_passives_wcs. dly (1.311 V) is at the threshold of Mru
  and Mrd (12.2 uA each, rdy_n 2.82 V), Mkeep has just turned on (20 nA),
  Mch's 119 nA still flows through Msd (vgs 1.355 V against 1.294 V), and
  ready is at 5.6 mV. The iterates cycle with a period of about ten (dly 1.33
  to 1.36 V, rdy_n 2.3 to 2.8 V, with jumps of rdy_n to 4.4 V), chx leaves
  its rails at the 32nd, rdy_n reaches -35.5 V at the 34th, and every node is
  NaN from the 61st.
- Slowramp at ff_cold_3v0. second is at 1.28 V, so the output NAND conducts
  44 uA through M20 and M23, out_n is at 0.29 V and vdd_ok still at VDD. All
  100 iterates stay inside the rails, but vdd_ok (1.20 to 1.36 V) and the
  divider's vdd_ok_n (0.33 to 0.83 V) never settle, both at the thresholds of
  their minimum inverters.
- Slowramp at ff_hot_passives_wcs. Mhr is in triode (vds 0.137 V), Mhm and
  Mhk balance at 169 nA with hok at 1.87 V, Mhq (43 nA, vgs 0.54 V) has let
  Mhn (50 nA) pull hq to 1.16 V, and hq_n (0.17 V) is rising toward Mde's
  threshold. The second iterate puts dly at -42.7 V and hq_n at 9.9 V, the
  fifth hq at -133 V.

Each time the node that first leaves its rails is the fastest node of a chain
of high-gain, low-current stages that switches inside the step. Each next
stage amplifies the error. PSP103, the kit's MOS model as compiled for
ngspice, has no voltage limiting (there is no $limit in the kit's psp103
Verilog-A), unlike SPICE's own MOS models, so nothing holds the iterates near
the rails.

Why every node turns to NaN
---------------------------

After a failed step ngspice cuts the step by 8 and iterates again, but it does
not restore the last accepted solution, and OSDI devices evaluate at the
solver's previous solution. In the probe the first iterate of every retry is
exactly the last iterate of the failed attempt. The attempt of the stress run
at ff_cold_passives_wcs was NaN already. Those of the stress run at
ff_cold_3v0 and the slowramp at ff_hot_passives_wcs ended with nodes at tens
to thousands of volts. That of the slowramp at ff_cold_3v0 ended with vdd_ok
and vdd_ok_n at mid-rail, and the first update of its 23 ns retry, which
should have stayed near a point with vdd_ok at VDD, put vdd_ok_n at 1070 V.
From there PSP's currents overflow (at the 19th iterate of the 25 ns retry of
the stress run at ff_cold_3v0, and the 14th of that 23 ns retry), and every
shorter step, down to 1e-19 s, starts from NaN. The HBT that the message names
is only the first device checked (hbt-array-convergence.rst).

A retry does not always fail. The earlier failure of the slowramp at
ff_cold_3v0 ended inside the rails and that of the slowramp at
ff_hot_passives_wcs with rdy_n at -40 V, and both retries converged. Failed
steps are common in runs that pass. With one probe instance the stress deck
at ff_cold failed 6 steps and at tt 4, all recovered. Three of those at
ff_cold (16.2, 64.9 and 97.5 us) and one at tt (17.3 us) are the same ready
rise, with the same cycling of dly, rdy_n and ready. At ff_cold_passives_wcs
the ready rises at 20.1 and 68.7 us failed and recovered, and the third, at
100.8 us, stopped the run.

Why it stands
-------------

The four events are the macro's normal switching: the headroom check when the
bandgap starts and when VDD falls below its headroom, the ready delay's end,
and the comparator's snap. No oscillating loop was found. The ready delay
passes through its intended latch (Mkeep) and the comparator through its tap
switch, and the headroom check is a forward chain. In each, several stages
change state within the failing step. Changes of sizes that move these
currents also move the stops (bandgap-psrr-passives.rst,
hbt-array-convergence.rst), so a resize that lets these four runs through
proves nothing about the next crossing.

No small deck reproduced a stop. Decks of one to three kit devices at mos_ff
and -40 C, with the benches' options and 200 ns steps, ran through: a PMOS
current source against an NMOS under a gate ramp, a PMOS pull-up against
0.5 nA under a gate edge, a diode-connected NMOS under current steps from
100 nA to 10 mA, and Mhf, Mhm and Mhq with ideal sources in place of Mhr, Mhk
and Mhn. The headroom check alone (Mhr to Mde with Cd), driven by the nodes
that the stress run at ff_cold_3v0 recorded up to its stop, ran through too.

The stop would go with steps that resolve these events, with MOS limiting in
the model, or with a simulator that restarts a failed step from the last
accepted point.

The same stop at the headroom check then reached a corner of CI. In run R, on
commit c438be9, with the ready delay capacitor Cd at 23.3 um for finding
R47, the slowramp bench stopped at ff_cold at 15.168 ms with VDD at 2.42 V on
its ramp down. Three changes of the bench's steps did not cure it. Breakpoint
windows of 200 ns written as pulses of zero width set no breakpoints after
their first period (ngspice drops them), so their passing runs proved
nothing. With working windows the bench took four times as long. Uniform
steps of 0.7 us and 0.5 us stopped at ff_cold at 10.417 ms (the comparator's
snap) and at 13.98 ms. Cd went back to 24 um, at which the bench passes at
ff_cold with its 1 us steps, as in runs P and R at the other corners, and
finding R47 is met by the sequencer's count instead. The stress and slowramp
stops at the crossings stay in signoff/pending.

A sign-off run outside CI on commit 69c3d74, with R3 of the level shifter's
VDD qualifier still at 3.4 MOhm, also stopped the trip bench in 3 of its 50
samples (ff_cold sample 6, ff_hot samples 6 and 8, at the comparator's snap
at 217.9 us) and the delay bench at ff_cold. Those three trip decks finished
when rerun outside CI on the circuit with R3 at 0.85 MOhm, and runs T and
its repeat finished every trip and delay run.
