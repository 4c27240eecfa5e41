# taut-rail

taut-rail is a brown-out and power-on-reset hard macro for an automotive LIN
transceiver in IHP SG13G2. It watches the 3.3 V rail VDD and holds the 1.2 V
core in reset (rst_n low) while VDD is below its trip point, while its
bandgap is not ready, and during power-down. The falling trip point is
2.85 V, set by a 4-bit trim code chosen at 27 C, with a hysteresis of 40 to
80 mV. A valid flag rises a counted number of 1 MHz clock cycles after the
reset is released.

```
   vdd ──┬───────────────┬──────────────────┬────────────────────┐
         │               │                  │                    │
   pd ──►│ bias          │ bandgap          │ trim_divider       │ level_shifter
         │  PTAT I ──────┼─► amplifier      │  pd switch on top  │  hv NMOS stack ─► lv buffer
         │        └──────┼───────────────┐  │  rhigh string      │  power-on clear on vcore
         │               │ vref ───────┐ │  │  16-tap mux        │
   trim[3:0] ────────────┼─────────────┼─┼─►│  hysteresis step ◄─┼── vdd_ok
                         │             │ │  │  RC filter, clamp  │
                         │ ready ──────┼─┼──┼───────────────────►│  rst_n ─┬──► core
                         │             ▼ ▼  ▼ vtap               │         │
                         │          comparator ─────────────────►│  wakeup_sequencer
                         │                vdd_ok                 │  clk ─►  └──► valid
                         └── sense_core = comparator + trim_divider
```

## Results

The core sense_core (comparator and trim divider) is drawn in Magic
(doc/core_layout.rst), and every bench that holds it simulates its extracted
netlist, capacitance only, with the bandgap, the bias and the level shifter
as schematics. That covers every row below except loop_stability,
startup_bandgap, startup_bias, second_state, ready_in_second_state and
vref_drift (bandgap and bias alone) and vcore_release (level shifter alone),
which are schematic. model_agreement compares the behavioural model with
the transistors, the sequencer rows come from Icarus on the RTL and on the
gate netlist, and the flow rows from the sequencer routed by the kit's stock
OpenROAD flow. The figures are from run X: `bash .ci/run` on a clean clone
of commit 7713694 with an empty HOME, 2026-12-26, on 8 cores, which ended
SIGNOFF PASS for taut_rail (36 of 36 rows, and the planted sequencer fault
caught) and for sense_core, with every run at every corner and sample
finished. The items still open stand in signoff/pending under the project's
own keys, which the verdict does not count: the model's long records, the
datasheet's plots in CI, two planted circuit faults, and the findings listed
there. Each cell gives the worst figure at that corner
(the range over the 10 mismatch samples for the trip rows, over 10 samples
at ss_cold for ready_mismatch and wakeup_worst_phase), and in brackets its
margin to the nearer limit. The last column is the least margin over the
corners. A blank cell is a corner that the row does not name. vref_drift
runs its own temperatures, so its ss_cold and ff_cold columns stand for ss
and ff at -40, 27 and 125 C. The tables are written by doc/results_table.py
from the run's values.csv. The rows from reset_held_slow on are the
project's own: reset_held_slow, reset_held_brownout (brown-outs
of 0.2 to 3 us to depths of 0 to 2.5 V), ready_after_settle,
ready_mismatch, vcore_release, vref_drift, psrr_1mhz, second_state,
ready_in_second_state, no_reset_on_steps, and the crossing rows
wakeup_high_supply and wakeup_worst_phase (ss_cold with VDD at 3.6 V and the
clock in its worst phase) and reset_held_low_supply (ff corners with VDD at
3.0 V, 100 us ramp).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | least margin |
|---|---|---|---|---|---|---|---|
| trip_trimmed | 2.80725 to 2.89275 V | 2.8408 to 2.8593 (33.4 mV) | 2.837 to 2.8638 (29.0 mV) | 2.842 to 2.87 (22.8 mV) | 2.847 to 2.8722 (20.6 mV) | 2.8374 to 2.8595 (30.1 mV) | 20.6 mV at ff_cold |
| trip_untrimmed | 2.7075 to 2.9925 V | 2.8188 to 2.8749 (111.3 mV) | 2.8413 to 2.8939 (98.6 mV) | 2.8414 to 2.9043 (88.2 mV) | 2.8227 to 2.8741 (115.2 mV) | 2.7994 to 2.8607 (91.9 mV) | 88.2 mV at ss_hot |
| hysteresis | 40 to 80 mV | 58.87 to 60.73 (18.9 mV) | 59.68 to 62.57 (17.4 mV) | 59.23 to 61.82 (18.2 mV) | 58.31 to 61.23 (18.3 mV) | 57.37 to 60.01 (17.4 mV) | 17.4 mV at ff_hot |
| trip_trimmed_1pct (stretch) | 2.8215 to 2.8785 V | 2.8408 to 2.8593 (19.2 mV) | 2.837 to 2.8638 (14.7 mV) | 2.842 to 2.87 (8.5 mV) | 2.847 to 2.8722 (6.3 mV) | 2.8374 to 2.8595 (15.9 mV) | 6.3 mV at ff_cold |
| detection_delay | at most 5 us | 1.969 (3.03 us) | 2.542 (2.46 us) | 2.197 (2.8 us) | 1.562 (3.44 us) | 1.47 (3.53 us) | 2.46 us at ss_cold |
| ripple_shift (stretch) | -10 to 10 mV | -0.344 (9.66 mV) | -0.208 (9.79 mV) | -0.358 (9.64 mV) | -0.332 (9.67 mV) | -0.328 (9.67 mV) | 9.64 mV at ss_hot |
| reset_held | at most 0.12 V | 0.07 uV (120.0 mV) | 0.00 uV to 0.01 uV (120.0 mV) | 0.82 uV (120.0 mV) | 0.06 uV (120.0 mV) | 20.77 uV (120.0 mV) | 120.0 mV at ff_hot |
| wakeup | at most 25 us | 17.51 (7.49 us) | 20.51 (4.49 us) | 17.51 (7.49 us) | 16.51 (8.49 us) | 14.51 (10.5 us) | 4.49 us at ss_cold |
| flag_after_settle | at least 0 us | 4.386 (4.39 us) | 2.829 (2.83 us) | 3.306 (3.31 us) | 4.704 (4.7 us) | 5.061 (5.06 us) | 2.83 us at ss_cold |
| active_current | at most 40 uA | 19.08 (20.9 uA) |  |  |  |  | 20.9 uA at tt |
| powerdown_current | at most 1 uA |  |  |  |  | 0.009089 (0.991 uA) | 0.991 uA at ff_hot |
| hbt_stress | at most 1.2 V | 0.87047 (329.5 mV) | 0.98855 (211.4 mV) | 0.72375 (476.3 mV) | 1.0017 (198.3 mV) | 0.72969 (470.3 mV) | 198.3 mV at ff_cold |
| function_typical | 0 | 0 |  |  |  |  | none allowed |
| function | 0 | 0 | 0 | 0 | 0 | 0 | none allowed |
| loop_stability | at least 45 deg | 89.69 (44.7 deg) | 88.48 (43.5 deg) | 88.74 (43.7 deg) | 91.13 (46.1 deg) | 91.3 (46.3 deg) | 43.5 deg at ss_cold |
| startup_bandgap | at most 25 us | 12.27 (12.7 us) | 14.21 (10.8 us) | 15.19 (9.81 us) | 11.27 (13.7 us) | 11.27 (13.7 us) | 9.81 us at ss_hot |
| startup_bias | at most 25 us | 17.48 (7.52 us) | 21.28 (3.72 us) | 18.25 (6.75 us) | 16.31 (8.69 us) | 14.13 (10.9 us) | 3.72 us at ss_cold |
| model_agreement | -10 to 10 mV | 0.879 (9.12 mV) | 0.7193 (9.28 mV) | 0.6816 (9.32 mV) | 0.9107 (9.09 mV) | 1.025 (8.98 mV) | 8.98 mV at ff_hot |
| sequencer_bench | 0 | 0 |  |  |  |  | none allowed |
| sequencer_reset | 0 | 0 |  |  |  |  | none allowed |
| flow_routed | 0 | 0 |  |  |  |  | none allowed |
| flow_setup_slow | at least 0 ns | 9.674 (9.67 ns) |  |  |  |  | 9.67 ns at tt |
| flow_hold_slow | at least 0 ns | 0.291 (0.291 ns) |  |  |  |  | 0.291 ns at tt |
| flow_setup_fast | at least 0 ns | 9.869 (9.87 ns) |  |  |  |  | 9.87 ns at tt |
| flow_hold_fast | at least 0 ns | 0.123 (0.123 ns) |  |  |  |  | 0.123 ns at tt |
| reset_held_slow | at most 0.12 V | 0.07 uV (120.0 mV) | 0.00 uV (120.0 mV) | 0.83 uV (120.0 mV) | 0.06 uV (120.0 mV) | 20.78 uV (120.0 mV) | 120.0 mV at ff_hot |
| reset_held_brownout | at most 0.12 V | 0.07 uV (120.0 mV) | 0.02 uV (120.0 mV) | 0.82 uV (120.0 mV) | 0.06 uV (120.0 mV) | 20.77 uV (120.0 mV) | 120.0 mV at ff_hot |
| ready_after_settle | at most 1 % | 0.04293 (0.957 %) | 0.07734 (0.923 %) | 0.1391 (0.861 %) | 0.01834 (0.982 %) | 0.06151 (0.938 %) | 0.861 % at ss_hot |
| ready_mismatch | at most 25 us |  | 20.96 to 21.82 (3.18 us) |  |  |  | 3.18 us at ss_cold |
| vcore_release | 0.75 to 1 V | 0.84128 (91.3 mV) | 0.8646 (114.6 mV) | 0.85142 (101.4 mV) | 0.82227 (72.3 mV) | 0.9028 (97.2 mV) | 72.3 mV at ff_cold |
| vref_drift | at most 0.4 % | 0.2651 (0.135 %) | 0.3286 (0.0714 %) |  | 0.358 (0.042 %) |  | 0.042 % at ff_cold |
| psrr_1mhz | at least 40 dB | 49.38 (9.38 dB) | 49.77 (9.77 dB) | 54.13 (14.1 dB) | 47.09 (7.09 dB) | 47.53 (7.53 dB) | 7.09 dB at ff_cold |
| second_state | at most 0.2 % | 0.0002501 (0.2 %) | 0.0003312 (0.2 %) | 0.0004131 (0.2 %) | 0.00025 (0.2 %) | 0.0003352 (0.2 %) | 0.2 % at ss_hot |
| ready_in_second_state | at most 1 % | 0.1442 (0.856 %) | 0.09424 (0.906 %) | 0.2042 (0.796 %) | 0.1218 (0.878 %) | 0.1852 (0.815 %) | 0.796 % at ss_hot |
| no_reset_on_steps | 0 | 0 | 0 | 0 | 0 | 0 | none allowed |
| wakeup_high_supply | at most 25 us |  | 21.39 (3.61 us) |  |  |  | 3.61 us at ss_cold |
| wakeup_worst_phase | at most 23 us |  | 21.03 to 21.99 (1.01 us) |  |  |  | 1.01 us at ss_cold |
| reset_held_low_supply | at most 0.12 V |  |  |  | 0.06 uV (120.0 mV) | 20.77 uV (120.0 mV) | 120.0 mV at ff_hot |

signoff/sense_core.toml judges the drawn core alone: the kit's DRC deck,
LVS against the schematic, the extraction, and its hysteresis from a deck
that drives the core with its own vref of 1.1986 V and 1 uA of bias
(benches/core_hysteresis.sp), over 10 mismatch samples at every corner. Its
limits are the project's own, since the lock holds no sense_core.limits.toml
yet, and signoff notes that. In run X it read:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | least margin |
|---|---|---|---|---|---|---|---|
| core_hysteresis | 40 to 80 mV | 58.93 to 60.59 (18.9 mV) | 59.92 to 61.6 (18.4 mV) | 59.55 to 61.2 (18.8 mV) | 58.18 to 59.84 (18.2 mV) | 57.91 to 59.54 (17.9 mV) | 17.9 mV at ff_hot |

The core measures 256.2 um by 108.8 um (27,869 um2). Magic's extraction
holds 1253 fF of wiring capacitance, of which the benches simulate 737 fF:
the 516 fF on the resistors' bodies are already in the kit's resistor model
(doc/failures/extracted-resistor-bodies.rst). At tt without mismatch the
untrimmed trip point moves from 2.8475 V on the schematic to 2.8472 V on the
extraction, and the hysteresis from 57.94 mV to 59.93 mV (`signoff sim
signoff/taut_rail.toml trip --corner tt --samples 0`). Against run T on the
schematic core, the detection delay of runs V and X is 0.17 to 0.27 us longer at
every corner, and ripple_shift at ff_cold and ff_hot reads -0.33 mV where it
read 4.7 mV. The cause of the second was not looked into.

The behavioural model (model/taut_rail.va, doc/datasheet.rst and
doc/model_records.rst) takes its
parameters from block simulations at each corner (model/characterise.tcl):
vref from the bandgap with its bias, the divider's ratio, the comparator's
offset, gain and bandwidth from the drawn core, the level shifter's edge
rate, and the wake-up time and supply currents. In run X, on the trip
bench's ramp, its falling trip point lies 0.68 to 1.02 mV above the
transistors' at the five corners (model_agreement), and it takes about a
thousandth of their CPU time on that ramp (560 to 1050 times less, read in
10 ms ticks). In the same run the sequencer's bench counts no failure and
its reset test no unknown output, on the RTL and on the gate netlist, and
the flow routes the sequencer's 23 cells on a 95 um square die with no
violation. Its worst setup slack with 5% derate is 9.67 ns at the slow
corner, set by the 10 ns bound on rst_n's release, and its worst hold slack
0.123 ns at the fast corner. The flow's own `make lvs` is not run, because
as installed it writes "LVS not supported on this
platform" and exits 0.

Run Z, `bash .ci/run` on a clean clone of commit 789d574 (run X's design
with the two planted circuit faults, and CI making the model's records and
the datasheet), ended SIGNOFF PASS for both configurations with all five
faults caught. It took 26 min 29 s of wall time and 190 minutes of summed
CPU time, alone on the machine; the model's records and the datasheet add
about 2 minutes of wall time at the end. Run X took 28 min 34 s and 198
minutes, with two helpers' single-core jobs beside it. Run V (commit
ff22f15, the drawn core without the model, the sequencer bench and the
flow) took 22 min 41 s and 174.6 minutes alone on the machine, against 12
min 17 s and 96.0 minutes for run T (commit 84de954), the last run on the
schematic core. The extracted core costs most of the difference: in run X
the trip bench's 50 runs took 91 minutes, where one run on the schematic
core takes 32 s at tt, and sense_core's own 50 runs took 14 minutes. The
model bench took 5.6 minutes over its five corners and the flow about 1
minute. Run W, the CI run of commit b3d8e0c, ended as run V did. Run U, the
CI run of commit 4c4d813, ended SIGNOFF FAIL on two trip runs that ngspice
stopped at the comparator's first edge
(doc/failures/extracted-comparator-edge.rst). Runs R and S, the CI runs of
commits c438be9 and 829b5d6, ended SIGNOFF FAIL: R on a stop of the
slowramp bench at ff_cold (doc/failures/crossing-stops.rst) and S on a
check of the cycle bench that still assumed eight counted cycles
(doc/failures/cycle-count-check.rst). Run P (commit a5ab916) and the
earlier runs H to O are the ones that findings R29 to R36, R42 and R44 of
the design review come from.

Five faults are planted in copies of the project by `signoff run`, and run Z
(below) caught each of them: in sense_core, a substrate tie left out of the comparator's rows (DRC's LU.b),
the mux drawn one unit up the string (layout/string_taps.tcl, since LVS can't
see it) and the input pair's gates swapped in the comparator's schematic
(LVS); in taut_rail, the ready delay capacitor 1.75 times too large, which
moves the model's wake-up time and fails wakeup at ss_cold (27.5 us in run
Z's patched copy), and the sequencer's synchroniser bypassed
(sequencer_bench, 8016 failures in run Z's patched copy). Each patch in tests/faults/ says in its
first lines that it is a deliberate test bug.

The error budget of the trimmed trip point, per corner and term by term with
the worst sample beside the nominal run, is in doc/error_budget.rst (from
run P's samples and `make error-budget`, on the schematic circuit before the
VDD qualifier and the count of five). The crossings of process, supply and
passives that the specification's ranges allow are in doc/crossings.rst
(`make crossings`, on the schematic core), with what they found and what is
still open.

In power-down at ff_hot the supply deck of run X reads 9.09 nA from VDD; the
leakage that the level shifter and the sequencer draw from vcore is not in
that figure. Over 8 mismatch samples at ss_cold on the circuit of commit
2cbcc0e (`make startup-mismatch`, 2026-12-25), vref came within 1% 6.69
to 6.94 us and ready rose 13.51 to 14.20 us after pd release. The bandgap's
mismatch run (`make bandgap-mismatch`, doc/bandgap_mismatch.rst) gave
sigma(vref) of 0.514% and a residual after the 27 C trim of 0.106% at -40 C
and 0.164% at 125 C. Hysteresis at trim codes 1000 and 0111
(`make hysteresis-codes`, on the circuit of commit a0c2c16) read 48.1 to
51.0 mV and 65.4 to 69.0 mV over ss_cold, ss_hot, ff_cold and ff_hot.

The whole-circuit cycle bench at tt (`signoff sim signoff/taut_rail.toml
cycle --corner tt`, alone on this 8-core machine) took 19 min on commit
988b52b and 2 min 21 s on commit abcfc4e, which runs 144 HBT units in place
of 400 and the sequencer's cells in Icarus.

## Commands

| command | what it does |
|---|---|
| `make run` | the main job: builds the netlists and the sequencer, and runs the whole macro through power-up, brown-out, recovery, power-down and wake-up at the typical corner, printing its figures |
| `make test` | the tests that CI runs: the Tcl unit tests, the two layout scripts on the drawn core, `signoff run` on every configuration in signoff/, the model's records, the datasheet generated from that run into build/datasheet, then the pending list |
| `make layout` | draws sense_core in Magic (build/layout/sense_core.gds and doc/sense_core_layout.png), then the netlist that the benches simulate (build/layout/sense_core.spice) from `signoff extract` less the resistor bodies |
| `make model` | compiles the behavioural model with OpenVAF (build/model/taut_rail.osdi) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow into build/flow, with its slacks at the slow and fast corners |
| `make model-records` | the model's records at the five corners: the falling trip point from -40 to 125 C, each temperature's parameters from block simulations, and a 10 ms supply ramp (recorded run, doc/model_records.rst) |
| `make datasheet RUN=...` | doc/datasheet.rst and its plots from build/signoff/taut_rail, its parameter sets and the model's records, with the run named |
| `make rules` | LU.b and the wide-metal spacing measured on the drawn core (layout/rules.tcl), and the trim string's taps checked on its extraction (layout/string_taps.tcl) |
| `make hysteresis-codes` | hysteresis at trim codes 1000 and 0111 at -40 C and 125 C (recorded run) |
| `make bandgap-mismatch` | vref over 30 mismatch seeds at 27 C and its residual at -40 C and 125 C after a 27 C correction (recorded run) |
| `make startup-mismatch` | the startup bench over 8 mismatch samples at ss_cold, where ready's current check has least margin (recorded run) |
| `make crossings` | every bench once at the eight crossings of benches/crossings.toml: the slow process at 3.6 V, the fast process at 3.0 V, and passives against transistors (recorded run, doc/crossings.rst) |
| `make error-budget RUN=...` | trip runs without mismatch at the five corners, then doc/error_budget.rst from them and the mismatch samples of the last `signoff run` |

The project needs `signoff`, the sign-off command installed on the machine,
besides ngspice (with its Icarus Verilog bridge for d_cosim), Icarus
Verilog, xschem, Yosys with read_slang, Tcl with tcllib, Magic, Netgen,
KLayout with its Python module (PYTHON_EXE, /opt/eda/bin/python3 unless set),
OpenVAF, OpenROAD with OpenSTA and OpenROAD-flow-scripts (FLOW_HOME,
/opt/orfs/flow unless set), gnuplot, and the IHP SG13G2 kit under PDK_ROOT.
Only a run whose last line reads SIGNOFF PASS is signed off. A row not met makes `signoff run` end SIGNOFF OPEN, and every
open item, the project's own among them, stands in signoff/pending, which CI
prints. `.ci/run` installs Tcl,
tcllib, ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, gnuplot and
time from the distribution where the machine lacks them. No package named by the specification had to be replaced.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, the scripts that type out the divider string and the HBT arrays |
| spice/ | sense_core, taut_rail, and the sequencer for the analog benches (its mapped cells in Icarus through d_cosim) |
| rtl/ | wakeup_sequencer.sv, its Yosys script, and the script that turns the mapped netlist into Icarus code |
| benches/ | plain ngspice decks, the command benches (trip, cycle and hysteresis codes, Tcl) with their shared procedures, the mismatch decks, and the configuration of the crossings |
| tcl/ | extraction library, trim script and the trip point's error budget, netlist converter |
| model/ | the Verilog-A behavioural model and its characterisation procedures |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow, and its slack report |
| layout/ | the Magic script of sense_core, the own LU.b and wide-metal script, the check of the string's taps, and the step that takes the resistor bodies out of the extraction |
| signoff/ | configurations of the macro and of the drawn core, locked limits copy, pending list |
| tests/ | Tcl tests, their cases, and the planted faults |
| doc/ | datasheet with its generator and plots, the model's records, design review, layout of the core with its picture, crossings, error budget, design failure notes, the generator of the README's tables of results |
