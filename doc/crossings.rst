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

The runs were made on 2026-12-25 on the circuit of commit a0c2c16 with
``make crossings``, which calls, for each crossing::

    signoff sim benches/crossings.toml loop vcore_ramp delay drift step psrr supply \
        ramp ripple wake stress startup trip slowramp cycle \
        --corner CROSSING --samples 0 -j 6 --out build/crossings/CROSSING

The trip bench of ss_hot_3v6 ran before the bench printed its error budget
terms. After the two bench repairs below, the failing cases were rerun with::

    signoff sim benches/crossings.toml ramp --corner ff_cold_3v0 --samples 0
    signoff sim benches/crossings.toml ramp --corner ff_hot_3v0 --samples 0
    signoff sim benches/crossings.toml cycle --corner ss_cold_3v6 --samples 0

The wake-up at ss_cold with VDD at 3.6 V was also run over mismatch::

    signoff sim signoff/taut_rail.toml wake --corner ss_cold --at vdd=3.6 --samples 10

Results
-------

Figures are from the schematic, worst of each bench's cases. A mark (miss)
is a figure outside the row's limit, (stop) a run that ngspice stopped.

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
   * - power-down current (nA)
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

Repairs
-------

The ramp bench stopped in its 100 us ramp at ff_cold_3v0 (at 14.7 us, VDD
near 0.44 V) and at ff_hot_3v0 (at 136 us, in the dip to 2.7 V). Its largest
step was a fiftieth of the ramp, 2 us, so 60 mV of VDD passed in one step
while the hv inverters turned on. Copies of the deck with ramps of 96 to
102 us stopped in 5 of 8 cases with 2 us steps and in none of 8 with 200 ns.
Both ramps now run at 200 ns (doc/failures/ramp-timestep.rst). The case is
kept as the row reset_held_low_supply (100 us ramp to 3.0 V at ff_cold and
ff_hot).

The cycle bench at ss_cold_3v6 stopped with an error instead of counting a
violation. rst_n rose 14.66 us after the release at 125 us, and the clock
window ended at 150 us with its last edge at 148.5 us, so valid could not
rise within 25 us. The window now ends at 151 us (and the one after 321 us at
347 us), which gives the edge 24.5 us after each release, and a release
without valid is counted once and no longer breaks the settling check. Valid
then rose 24.51 us after the release, 0 violations.

Wake-up at ss_cold with VDD at 3.6 V is kept as the row wakeup_high_supply.
ready rises later at 3.6 V than at 3.0 V, and over 10 mismatch samples rst_n
rose 13.96 to 14.75 us after pd release. The sequencer needs up to ten clock
edges from there (two in the synchroniser, eight counted), so with the clock
in any phase valid rises at most 24.75 us after the release, 0.25 us inside
the limit. With the bench's clock phase it rose 21.5 to 23.5 us after the
release.

Open at the crossings
---------------------

These stand in signoff/pending. They cannot be rows with ``at``, because a
row's ``at`` does not change the resistor and capacitor corners.

- PSRR at 1 MHz with the slow process and bcs passives, 35.0 dB at 125 C and
  39.7 dB at -40 C against the project's own 40 dB. The bandgap's
  compensation is not mended for this pairing.
- vref drift with the fast process and wcs passives, 0.466% against the own
  0.4%. The trimmed trip point there is still 11.4 mV (cold) and -10.6 mV
  (hot) from 2.85 V.
- vcore_release at 1.017 V with the slow process hot and bcs passives, and
  0.748 V with the fast process hot and wcs passives, against 0.75 to 1.0 V.
- The loop bench's operating point at ff_cold_passives_wcs settled with vref
  at 1.92 V, a solution that the startup bench at the same crossing never
  reaches (vref 1.196 V), so the bench printed no margin.
- The slowramp bench stopped at ff_cold_passives_wcs at 14.0 ms, on the 10 ms
  ramp down as VDD passed the falling trip point. Its steps are 1 us on a
  0.36 mV/us ramp, coarser than the 50 ns at which the trip bench takes the
  comparator's snap.

Runs after the bandgap repairs
------------------------------

The bandgap's second state (doc/failures/bandgap-second-state.rst) and its
rejection at 1 MHz with the passives crossed
(doc/failures/bandgap-psrr-passives.rst) were mended in the bandgap and the
bias cell. The benches that those cells bear on were then run again at each
crossing with::

    signoff sim benches/crossings.toml loop startup psrr drift step stress wake recovery supply \
        --corner CROSSING --samples 0 -j 3 --out build/crossings/CROSSING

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
   * - loop_stability (deg)
     - 88.5
     - 88.3
     - 91.3
     - 91.5
     - 89.8
     - 90.3
     - 89.7
     - 89.8
   * - psrr_1mhz (dB)
     - 50.1
     - 49.2
     - 45.8
     - 45.9
     - 44.1
     - 42.3
     - 49.8
     - 50.2
   * - second_state (%)
     - 0.0003
     - 0.0002
     - 0.0003
     - 0.0003
     - 0.0004
     - 0.0000
     - 0.0003
     - 0.0002
   * - ready_in_second_state (%)
     - 0.205
     - 0.097
     - 0.117
     - 0.253
     - 0.112
     - 0.125
     - 0.103
     - 0.210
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
   * - vref_drift (%)
     - 0.361
     - 0.361
     - 0.377
     - 0.377
     - 0.302
     - 0.302
     - 0.468 (miss)
     - 0.468 (miss)
   * - no_reset_on_steps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - hbt_stress (V)
     - 0.736
     - 1.036
     - (stop)
     - 0.719
     - 1.003
     - 0.755
     - (stop)
     - 0.704
   * - wakeup (us)
     - 20.5
     - 23.5
     - 19.5
     - 15.5
     - 18.5
     - 17.5
     - 22.5
     - 19.5
   * - flag_after_settle (us)
     - 6.23
     - 5.30
     - 7.79
     - 5.89
     - 6.05
     - 7.20
     - 5.12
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
   * - power-down current (nA)
     - 1.79
     - 0.16
     - 0.19
     - 8.02
     - 0.16
     - 1.62
     - 0.29
     - 9.47

The loop deck now finds the powered-up operating point at
ff_cold_passives_wcs, and the rejection at 1 MHz holds 40 dB at every
crossing. The wake-up moves by one clock cycle either way at some crossings,
as rst_n's release passes a clock edge. The stress deck stopped at
ff_cold_3v0 and ff_cold_passives_wcs, and its cause is not found
(doc/failures/bandgap-psrr-passives.rst). vref's drift with the fast process
and wcs passives moved from 0.466% to 0.468%.
