Model records
=============

Two records are too long for transistor runs in CI and are made on the
behavioural model (model/taut_rail.va): the falling trip point against
junction temperature from -40 to 125 C, and a supply ramp of 10 ms up and
10 ms down. model/records.tcl runs once per corner as a command bench of
signoff. At each temperature it characterises the bandgap with its bias, the
drawn core (extracted netlist) and the level shifter at the corner's process,
supply and passives with the procedures of model/characterise.tcl, writes a
parameter set, and runs the model with it. The figures are the model's, with
parameters characterised from the transistor blocks at each temperature,
except the transistor runs that the last table sets beside them. The model's
trip points follow from the parameter set alone, and no transistor trip run
enters them.

The records are made by ``make model-records``, which runs the bench at the
five corners and gathers its CSV files into build/model_records/ for the
datasheet's plots: trip_temperature.csv (corner, temp_c, trip_v) and
ramp_CORNER.csv (time_s, vdd_v, rst_n_v, about 4000 points). The figures
below were recorded on 2026-12-26 on commit 7713694 with model/records.tcl
added, by these commands through a configuration that included
signoff/taut_rail.toml and the bench's entry (name model_records, command
``tclsh model/records.tcl``):

.. code-block:: sh

   signoff sim CONFIG model_records --corner CORNER --samples 0 --out build/model_records/CORNER
   tclsh model/records.tcl collect build/model_records tt ss_cold ss_hot ff_cold ff_hot

One corner takes 108 to 127 s of CPU, of which 103 to 121 s is the
characterisation of the blocks at five temperatures.

Trip point against temperature
------------------------------

Each temperature's set is run on a slow ramp around the trip points that the
set predicts. The supply rises to the corner's VDD, comes down at 5 mV/us to
a rest above the rising trip point, and then crosses an 80 mV window around
the falling trip point and another around the rising one at 1 mV/us, as in
the trip bench. The model has no vdd_ok pin, so its trip points are read on
rst_n at half vcore. The trim code is 0000.

.. list-table:: Falling trip point of the model (V) and its span (mV)
   :header-rows: 1

   * - corner
     - -40 C
     - 0 C
     - 27 C
     - 85 C
     - 125 C
     - span
   * - tt
     - 2.8562
     - 2.8521
     - 2.8481
     - 2.8367
     - 2.8479
     - 19.4
   * - ss_cold
     - 2.8684
     - 2.8672
     - 2.8652
     - 2.8580
     - 2.8742
     - 16.2
   * - ss_hot
     - 2.8684
     - 2.8672
     - 2.8652
     - 2.8580
     - 2.8742
     - 16.2
   * - ff_cold
     - 2.8491
     - 2.8433
     - 2.8382
     - 2.8243
     - 2.8315
     - 24.8
   * - ff_hot
     - 2.8491
     - 2.8433
     - 2.8382
     - 2.8243
     - 2.8315
     - 24.8

.. list-table:: Hysteresis of the model on the 1 mV/us ramp (mV)
   :header-rows: 1

   * - corner
     - -40 C
     - 0 C
     - 27 C
     - 85 C
     - 125 C
   * - tt
     - 59.4
     - 59.0
     - 58.7
     - 58.0
     - 57.9
   * - ss_cold, ss_hot
     - 60.6
     - 60.2
     - 59.9
     - 59.3
     - 59.3
   * - ff_cold, ff_hot
     - 58.3
     - 57.9
     - 57.6
     - 56.9
     - 56.7

The cold and hot corners of one process share its supply and passives and
differ only in the temperature, which the record sweeps, so their rows are
equal. At each corner's own temperature the record reads the same falling
trip point as the model bench (model.model_falling_v).

At every process the trip point falls from -40 C to a low at 85 C and rises
again by 125 C. It follows vref of the bandgap, read at the trip point by the
characterisation, while the divider ratio and the comparator offset each move
it by less than 1 mV over the range. From its 27 C value, the trip point at
85 C is 0.40% lower at tt, 0.25% at ss and 0.49% at ff. The vref_drift row
reads vref only at -40 and 125 C, so it does not see this low. The
characterisation's vref at the corner's supply is 0.46% below its 27 C value
at ff and 85 C, beyond that row's 0.4%. Since the trim is made at 27 C, the
largest departure from the trimmed value is 13.8 mV (ff, 85 C), inside the
trimmed trip point's 42.75 mV. The hysteresis includes the lag of the filter
and the comparator on both edges of the 1 mV/us ramp, which adds about 3 mV
to the set's static value (55.4 mV at tt and 27 C).

10 ms supply ramp
-----------------

VDD rises from 0 V to the corner's VDD in 10 ms, holds for 1 ms, falls to
0 V in 10 ms and stays there for 0.5 ms. pd is low, the trim code is 0000,
vcore is held at the corner's value throughout, and the parameter set is the
one characterised at the corner's own temperature. The maximum time step is
100 ns, at which the trip points agree with a 50 ns run within 0.03 mV and
the delays within 0.1 us at tt.

The release delay runs from VDD crossing the set's rising trip point to rst_n
rising through half vcore, and the assertion delay from VDD crossing the
set's falling trip point to rst_n falling through half vcore. Every release
of rst_n after the first counts as a spurious pulse.

.. list-table:: Model on the 10 ms ramp
   :header-rows: 1

   * - corner
     - VDD (V)
     - rising trip (V)
     - falling trip (V)
     - release delay (us)
     - assertion delay (us)
     - spurious pulses
     - CPU (s)
   * - tt
     - 3.3
     - 2.9056
     - 2.8492
     - 1.54
     - 1.48
     - 0
     - 1.49
   * - ss_cold
     - 3.0
     - 2.9274
     - 2.8700
     - 2.16
     - 2.18
     - 0
     - 1.50
   * - ss_hot
     - 3.0
     - 2.9322
     - 2.8755
     - 1.71
     - 1.66
     - 0
     - 1.65
   * - ff_cold
     - 3.6
     - 2.9065
     - 2.8500
     - 1.29
     - 1.27
     - 0
     - 1.62
   * - ff_hot
     - 3.6
     - 2.8874
     - 2.8323
     - 0.97
     - 1.01
     - 0
     - 1.55

rst_n is released once on the way up and asserted once on the way down at
every corner, within 2.2 us of VDD passing the set's trip point. Outside that
interval it stays below 0.1 uV. The model's logic thresholds sit at half the
supply, and its bandgap is ready a fixed time after pd is released, so the
record says nothing about the transistors at low VDD. On transistors, rst_n
is held from VDD = 0.9 V up by the reset_held and reset_held_slow rows.

The project's slowramp deck makes nearly the same ramp on transistors, with
the extracted core and the other blocks as schematics. It rises in 10 ms,
crosses both trip points at 0.5 mV/us, and falls in 10 ms, 22 ms in all with
1 us steps, and reads its trip points on vdd_ok at 1 V. It was run at each
corner for this page (``signoff sim CONFIG slowramp --corner CORNER --samples
0``), and the CPU time below is that of the whole command.

.. list-table:: The same ramp on transistors (slowramp deck)
   :header-rows: 1

   * - corner
     - rising trip (V)
     - falling trip (V)
     - CPU (s)
     - CPU over the model's
     - estimate at 50 ns steps (min)
   * - tt
     - 2.9059
     - 2.8486
     - 149
     - 100
     - 50
   * - ss_cold
     - 2.9279
     - 2.8693
     - 167
     - 111
     - 62
   * - ss_hot
     - 2.9332
     - 2.8750
     - 148
     - 90
     - 45
   * - ff_cold
     - 2.9064
     - 2.8494
     - 165
     - 102
     - 70
   * - ff_hot
     - 2.8876
     - 2.8316
     - 131
     - 85
     - 50

The model's trip points on the long ramp lie within 1.0 mV of the
transistors' at every corner, although the two read different nodes at
slightly different ramp rates. The transistors take 85 to 111 times the
model's CPU time with 1 us steps. At the 50 ns maximum step that the trip
benches need, the last column estimates the cost by scaling the model bench's
transistor run at the same corner (model.transistor_cpu_s, 25 to 40 s for a
0.20 to 0.21 ms deck) by the ratio of simulated times. That estimate assumes
that every microsecond of the long ramp costs as much as one near the trip
point, and it was not run.
