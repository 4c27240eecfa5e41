Crossings
=========

The five sign-off corners pair the slow process with 3.0 V and wcs passives,
and the fast process with 3.6 V and bcs passives. The specification's ranges
also allow the other pairings, so every bench was run once at eight crossings
without mismatch, outside CI. benches/crossings.toml adds them to the
sign-off configuration as corners.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS and HBT
     - temperature
     - VDD
     - resistors and capacitors
     - vcore
   * - ss_hot_3v6
     - ss, wcs
     - 125 C
     - 3.6 V
     - wcs
     - 1.08 V
   * - ss_cold_3v6
     - ss, wcs
     - -40 C
     - 3.6 V
     - wcs
     - 1.08 V
   * - ff_cold_3v0
     - ff, bcs
     - -40 C
     - 3.0 V
     - bcs
     - 1.32 V
   * - ff_hot_3v0
     - ff, bcs
     - 125 C
     - 3.0 V
     - bcs
     - 1.32 V
   * - ss_cold_passives_bcs
     - ss, wcs
     - -40 C
     - 3.0 V
     - bcs
     - 1.08 V
   * - ss_hot_passives_bcs
     - ss, wcs
     - 125 C
     - 3.0 V
     - bcs
     - 1.08 V
   * - ff_cold_passives_wcs
     - ff, bcs
     - -40 C
     - 3.6 V
     - wcs
     - 1.32 V
   * - ff_hot_passives_wcs
     - ff, bcs
     - 125 C
     - 3.6 V
     - wcs
     - 1.32 V

The slow process cold at 3.0 V is the ss_cold corner itself, so the slow
process was crossed with 3.6 V at both temperatures instead.

Runs
----

Every bench was first run at each crossing on the circuit of commit a0c2c16
with ``make crossings``, which calls, for each crossing::

    signoff sim benches/crossings.toml loop vcore_ramp delay drift step psrr supply \
        ramp ripple wake stress startup trip slowramp cycle \
        --corner CROSSING --samples 0 -j 6 --out build/crossings/CROSSING

The findings were then repaired as described below, and ``make crossings``
was run again on the circuit of commit 69c83d7, with the same benches. The
recovery deck, added with the repair of the bandgap's second state, was run
at each crossing with::

    signoff sim benches/crossings.toml recovery --corner CROSSING --samples 0

Figures are from the schematic, worst of each bench's cases, without
mismatch. (miss) marks a figure outside the row's limit, (stop) a run that
ngspice stopped.

Results on the repaired circuit
-------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - ss_hot_3v6
     - ss_cold_3v6
     - ff_cold_3v0
     - ff_hot_3v0
     - ss_cold_passives_bcs
     - ss_hot_passives_bcs
     - ff_cold_passives_wcs
     - ff_hot_passives_wcs
   * - trimmed trip point (V)
     - 2.8511
     - 2.8451
     - 2.8713
     - 2.8540
     - 2.8563
     - 2.8639
     - 2.8593
     - 2.8389
   * - untrimmed trip point (V)
     - 2.8742
     - 2.8680
     - 2.8483
     - 2.8309
     - 2.8793
     - 2.8871
     - 2.8363
     - 2.8160
   * - hysteresis (mV)
     - 57.8
     - 58.4
     - 58.6
     - 57.5
     - 56.8
     - 56.3
     - 60.3
     - 59.0
   * - detection_delay (us)
     - 1.98
     - 2.27
     - 1.35
     - 1.29
     - 1.29
     - 1.20
     - 2.50
     - 2.32
   * - reset_held (uV)
     - 0.82
     - 0.02
     - 0.07
     - 20.77
     - 0.02
     - 0.82
     - 0.06
     - 20.77
   * - reset_held_low_supply (uV)
     - 0.82
     - 0.01
     - 0.07
     - 20.77
     - 0.02
     - 0.82
     - 0.06
     - 20.77
   * - reset_held_slow (uV)
     - 0.83
     - 0.01
     - (stop)
     - 20.78
     - 0.02
     - 0.83
     - 0.06
     - (stop)
   * - wakeup (us)
     - 20.5
     - 23.5
     - 19.5
     - 17.5
     - 19.5
     - 17.5
     - 23.5
     - 19.5
   * - flag_after_settle (us)
     - 6.23
     - 5.30
     - 7.79
     - 7.89
     - 7.05
     - 7.20
     - 6.12
     - 5.92
   * - active current (uA)
     - 19.1
     - 13.3
     - 16.4
     - 24.1
     - 16.5
     - 24.3
     - 13.3
     - 19.0
   * - VDD current in power-down (nA)
     - 1.79
     - 0.16
     - 0.19
     - 8.02
     - 0.16
     - 1.62
     - 0.29
     - 9.47
   * - hbt_stress (V)
     - 0.736
     - 1.036
     - (stop)
     - 0.719
     - 1.003
     - 0.755
     - (stop)
     - 0.704
   * - function (violations)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - loop_stability (deg)
     - 88.5
     - 88.3
     - 91.3
     - 91.5
     - 89.8
     - 90.3
     - 89.7
     - 89.8
   * - startup_bandgap (us)
     - 12.3
     - 13.8
     - 12.1
     - 12.7
     - 12.5
     - 13.6
     - 13.2
     - 11.9
   * - startup_bias (us)
     - 10.1
     - 10.3
     - 10.1
     - 7.3
     - 10.1
     - 7.5
     - 10.3
     - 10.1
   * - ready_after_settle (%)
     - 0.017
     - 0.038
     - 0.010
     - 0.137
     - 0.011
     - 0.116
     - 0.055
     - 0.026
   * - vcore_release (V)
     - 0.861
     - 0.878
     - 0.822
     - 0.903
     - 0.939
     - 1.017 (miss)
     - 0.761
     - 0.748 (miss)
   * - vref_drift (%)
     - 0.361
     - 0.361
     - 0.377
     - 0.377
     - 0.302
     - 0.302
     - 0.468 (miss)
     - 0.468 (miss)
   * - psrr_1mhz (dB)
     - 50.1
     - 49.2
     - 45.8
     - 45.9
     - 44.1
     - 42.3
     - 49.8
     - 50.2
   * - no_reset_on_steps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ripple_shift (mV, stretch)
     - -0.04
     - 0.09
     - 4.67
     - 4.73
     - 4.61
     - 4.55
     - 0.11
     - 0.12

The recovery deck returned vref to within 0.0004% of its normal value at
every crossing (row second_state), and vref was within 0.253% whenever ready
was high (row ready_in_second_state, worst at ff_hot_3v0).

The trimmed trip point stays inside 2.85 V within 1.5%, and within 1%, at
every crossing. Its largest error, 21.3 mV at ff_cold_3v0, is the code-1
quantisation and bandgap drift that ff_cold also has. Wake-up is longest with
the slow process cold at 3.6 V (23.5 us). The wake-up figures of the first
runs were taken before the sequencer's bridge was mended
(doc/failures/cosim-double-clock.rst), so some read one clock cycle early.

Repairs
-------

- The ramp bench stopped in its 100 us ramp at ff_cold_3v0 (14.7 us in, VDD
  near 0.44 V) and at ff_hot_3v0 (136 us in, in the dip to 2.7 V). Its
  largest step was a fiftieth of the ramp, 2 us, so 60 mV of VDD passed in
  one step while the hv inverters turned on. Copies of the deck with ramps of
  96 to 102 us stopped in 5 of 8 cases at 2 us and in none of 8 at 200 ns.
  Both ramps now run at 200 ns (doc/failures/ramp-timestep.rst), and the
  case is kept as the row reset_held_low_supply.
- The cycle bench at ss_cold_3v6 ended with an error instead of counting a
  violation. rst_n rose 14.66 us after the release at 125 us, and the clock
  stopped with its last edge at 148.5 us, so valid could not rise within
  25 us. The clock windows now give the edge 24.5 us after each release, and
  a release without valid is counted once and no longer breaks the settling
  check. The wake-up at ss_cold with VDD at 3.6 V is kept as the row
  wakeup_high_supply.
- The loop deck's operating point at ff_cold_passives_wcs held vref at
  1.92 V, a second stable state of the bandgap with ready high. The headroom
  replica now carries half an Mpa unit and a follower check clears ready
  while Mo is off (doc/failures/bandgap-second-state.rst). The recovery deck
  and its two rows cover it.
- The rejection at 1 MHz was 35.0 dB at ss_hot_passives_bcs and 39.7 dB at
  ss_cold_passives_bcs. Cp on the bias cell's pg and Msd in the bandgap's
  ready delay raised it to at least 42.3 dB
  (doc/failures/bandgap-psrr-passives.rst).

Over 10 mismatch samples at ss_cold with VDD at 3.6 V (``signoff sim
signoff/taut_rail.toml wake --corner ss_cold --at vdd=3.6 --samples 10``, on
the circuit of commit a0c2c16), rst_n rose 13.96 to 14.75 us after pd
release. The sequencer needs ten clock edges from there, so with the clock
in the worst phase valid rises at most 24.75 us after the release, 0.25 us
inside the limit. The sequencer now counts five cycles, and the row
wakeup_worst_phase holds the same case, with the clock in its worst phase,
to 23 us (doc/design_review.rst, R47).

Open at the crossings
---------------------

These stand in signoff/pending. Passives crossed with transistors cannot be
rows with ``at``, because ``at`` does not change the resistor and capacitor
corners.

- vref drifts 0.468% from 27 C with the fast process and wcs passives,
  against the project's own 0.4%. The trimmed trip point there is still
  9.3 mV (cold) and -11.1 mV (hot) from 2.85 V.
- vcore_release reads 1.017 V with the slow process hot and bcs passives,
  and 0.748 V with the fast process hot and wcs passives, against 0.75 to
  1.0 V. The level shifter's detector sets its threshold with an rhigh
  resistor against MOS devices. The vcore_ramp deck with its ready cases
  reads 1.018 V and 0.748 V there on the circuit of commit 829b5d6
  (doc/failures/core-rail-return-ready.rst).
- The slowramp bench stopped at ff_cold_3v0 (10.42 ms, in its 0.5 mV/us
  trip section, as the comparator's output crossed mid-rail) and at
  ff_hot_passives_wcs (15.18 ms, on the 10 ms ramp down at VDD = 2.42 V, as
  the bandgap's headroom check dropped ready). In the first runs it stopped
  at ff_cold_passives_wcs at 14.0 ms (doc/failures/crossing-stops.rst).
- The stress bench stopped at ff_cold_3v0 (9.66 us into its 10 us ramp, as
  the headroom check cleared) and at ff_cold_passives_wcs (100.8 us into its
  first run, 9.8 us after the return from the brown-out, as ready rose).

Each of these four stops is a Newton step that failed at a switching event
and that ngspice carried into every shorter retry until all nodes were NaN.
No circuit fault was found (doc/failures/crossing-stops.rst).

First runs
----------

On the circuit of commit a0c2c16, before the repairs. The trip bench of
ss_hot_3v6 ran before it printed its error budget terms.

.. list-table::
   :header-rows: 1

   * - row
     - ss_hot_3v6
     - ss_cold_3v6
     - ff_cold_3v0
     - ff_hot_3v0
     - ss_cold_passives_bcs
     - ss_hot_passives_bcs
     - ff_cold_passives_wcs
     - ff_hot_passives_wcs
   * - trimmed trip point (V)
     - 2.8516
     - 2.8473
     - 2.8730
     - 2.8543
     - 2.8580
     - 2.8643
     - 2.8614
     - 2.8394
   * - untrimmed trip point (V)
     - 2.8747
     - 2.8702
     - 2.8499
     - 2.8313
     - 2.8810
     - 2.8875
     - 2.8385
     - 2.8165
   * - hysteresis (mV)
     - 57.9
     - 58.5
     - 58.6
     - 57.5
     - 56.8
     - 56.3
     - 60.3
     - 59.0
   * - detection_delay (us)
     - 2.02
     - 2.24
     - 1.33
     - 1.29
     - 1.27
     - 1.22
     - 2.46
     - 2.31
   * - reset_held (uV)
     - 0.82
     - 0.01
     - 0.06 (stop before repair)
     - 20.8 (stop before repair)
     - 0.02
     - 0.82
     - 0.06
     - 20.8
   * - reset_held_slow (uV)
     - 0.83
     - 0.01
     - 0.07
     - 20.8
     - 0.02
     - 0.83
     - (stop)
     - 20.8
   * - wakeup (us)
     - 20.5
     - 23.5
     - 17.5
     - 16.5
     - 18.5
     - 17.5
     - 23.5
     - 18.5
   * - flag_after_settle (us)
     - 6.33
     - 5.37
     - 5.90
     - 7.04
     - 6.19
     - 7.37
     - 6.10
     - 4.94
   * - active current (uA)
     - 18.8
     - 12.8
     - 16.1
     - 23.9
     - 16.2
     - 24.2
     - 12.9
     - 18.8
   * - VDD current in power-down (nA)
     - 1.70
     - 1.01
     - 0.89
     - 7.78
     - 0.86
     - 1.54
     - 1.14
     - 9.21
   * - hbt_stress (V)
     - 0.740
     - 1.035
     - 0.980
     - 0.721
     - 1.006
     - 0.763
     - 1.003
     - 0.707
   * - function (violations)
     - 0
     - 0 (after repair)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - loop_stability (deg)
     - 85.2
     - 85.4
     - 89.4
     - 89.5
     - 87.9
     - 88.4
     - none (operating point)
     - 86.0
   * - startup_bandgap (us)
     - 10.1
     - 13.6
     - 12.0
     - 12.5
     - 12.4
     - 13.3
     - 13.1
     - 10.9
   * - startup_bias (us)
     - 10.1
     - 10.2
     - 10.1
     - 7.1
     - 10.1
     - 7.3
     - 10.2
     - 10.1
   * - ready_after_settle (%)
     - 0.221
     - 0.037
     - 0.008
     - 0.113
     - 0.024
     - 0.101
     - 0.051
     - 0.244
   * - vcore_release (V)
     - 0.861
     - 0.877
     - 0.822
     - 0.903
     - 0.940
     - 1.017 (miss)
     - 0.761
     - 0.748 (miss)
   * - vref_drift (%)
     - 0.365
     - 0.365
     - 0.374
     - 0.374
     - 0.308
     - 0.308
     - 0.466 (miss)
     - 0.466 (miss)
   * - psrr_1mhz (dB)
     - 43.6
     - 50.4
     - 40.2
     - 40.8
     - 39.7 (miss)
     - 35.0 (miss)
     - 50.3
     - 42.5
   * - no_reset_on_steps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ripple_shift (mV, stretch)
     - 4.08
     - -0.02
     - 4.52
     - 4.59
     - 4.50
     - 4.47
     - 0.02
     - 4.07

The trimmed trip point stays inside 2.85 V within 1.5% (and 1%) at every
crossing. Its largest error, 23.0 mV at ff_cold_3v0, is the same code-1
quantisation and bandgap drift as at ff_cold.
