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

Every figure below is from the schematic (no layout is drawn and no model
is built yet), from run T: `bash .ci/run` on a clean clone of commit
84de954 with an empty HOME, 2026-12-26, on 8 cores, which ended SIGNOFF
OPEN with every row that it runs met and every run at every corner and
sample finished. Each cell gives the worst figure at that corner (the range
over the 10 mismatch samples for the trip rows, over 10 samples at ss_cold
for ready_mismatch and wakeup_worst_phase), and in brackets its margin to
the nearer limit. The last column is the least margin over the corners. A
blank cell is a corner that the row does not name. vref_drift runs its own
temperatures, so its ss_cold and ff_cold columns stand for ss and ff at
-40, 27 and 125 C. The table is written by doc/results_table.py from the
run's values.csv. The rows from reset_held_slow on are the project's own:
reset_held_slow, reset_held_brownout (brown-outs
of 0.2 to 3 us to depths of 0 to 2.5 V), ready_after_settle,
ready_mismatch, vcore_release, vref_drift, psrr_1mhz, second_state,
ready_in_second_state, no_reset_on_steps, and the crossing rows
wakeup_high_supply and wakeup_worst_phase (ss_cold with VDD at 3.6 V and the
clock in its worst phase) and reset_held_low_supply (ff corners with VDD at
3.0 V, 100 us ramp).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | least margin |
|---|---|---|---|---|---|---|---|
| trip_trimmed | 2.80725 to 2.89275 V | 2.8387 to 2.8598 (31.5 mV) | 2.8436 to 2.8661 (26.7 mV) | 2.8531 to 2.8722 (20.5 mV) | 2.8536 to 2.8704 (22.4 mV) | 2.8407 to 2.8571 (33.4 mV) | 20.5 mV at ss_hot |
| trip_untrimmed | 2.7075 to 2.9925 V | 2.821 to 2.8714 (113.5 mV) | 2.8431 to 2.8906 (101.9 mV) | 2.8444 to 2.9011 (91.4 mV) | 2.8243 to 2.8704 (116.8 mV) | 2.8022 to 2.8571 (94.7 mV) | 91.4 mV at ss_hot |
| hysteresis | 40 to 80 mV | 57.04 to 58.59 (17 mV) | 57.76 to 60.27 (17.8 mV) | 57.22 to 59.48 (17.2 mV) | 57.48 to 59.29 (17.5 mV) | 56.47 to 58.05 (16.5 mV) | 16.5 mV at ff_hot |
| trip_trimmed_1pct (stretch) | 2.8215 to 2.8785 V | 2.8387 to 2.8598 (17.2 mV) | 2.8436 to 2.8661 (12.4 mV) | 2.8531 to 2.8722 (6.3 mV) | 2.8536 to 2.8704 (8.1 mV) | 2.8407 to 2.8571 (19.2 mV) | 6.3 mV at ss_hot |
| detection_delay | at most 5 us | 1.753 (3.25 us) | 2.273 (2.73 us) | 1.988 (3.01 us) | 1.354 (3.65 us) | 1.296 (3.7 us) | 2.73 us at ss_cold |
| ripple_shift (stretch) | -10 to 10 mV | 0.197 (9.8 mV) | 0.091 (9.91 mV) | -0.037 (9.96 mV) | 4.664 (5.34 mV) | 4.723 (5.28 mV) | 5.28 mV at ff_hot |
| reset_held | at most 0.12 V | 0.07 uV (120.0 mV) | 0.00 uV to 0.01 uV (120.0 mV) | 0.82 uV (120.0 mV) | 0.06 uV (120.0 mV) | 20.77 uV (120.0 mV) | 120.0 mV at ff_hot |
| wakeup | at most 25 us | 17.51 (7.49 us) | 20.51 (4.49 us) | 17.51 (7.49 us) | 16.51 (8.49 us) | 14.51 (10.5 us) | 4.49 us at ss_cold |
| flag_after_settle | at least 0 us | 4.256 (4.26 us) | 2.654 (2.65 us) | 3.166 (3.17 us) | 4.59 (4.59 us) | 4.966 (4.97 us) | 2.65 us at ss_cold |
| active_current | at most 40 uA | 19.08 (20.9 uA) |  |  |  |  | 20.9 uA at tt |
| powerdown_current | at most 1 uA |  |  |  |  | 0.009639 (0.99 uA) | 0.99 uA at ff_hot |
| hbt_stress | at most 1.2 V | 0.87045 (329.6 mV) | 0.98846 (211.5 mV) | 0.72373 (476.3 mV) | 1.0017 (198.3 mV) | 0.72964 (470.4 mV) | 198.3 mV at ff_cold |
| function_typical | 0 | 0 |  |  |  |  | none allowed |
| function | 0 | 0 | 0 | 0 | 0 | 0 | none allowed |
| loop_stability | at least 45 deg | 89.69 (44.7 deg) | 88.48 (43.5 deg) | 88.74 (43.7 deg) | 91.13 (46.1 deg) | 91.3 (46.3 deg) | 43.5 deg at ss_cold |
| startup_bandgap | at most 25 us | 12.26 (12.7 us) | 14.21 (10.8 us) | 15.19 (9.81 us) | 11.27 (13.7 us) | 11.27 (13.7 us) | 9.81 us at ss_hot |
| startup_bias | at most 25 us | 10.12 (14.9 us) | 10.23 (14.8 us) | 10.06 (14.9 us) | 10.14 (14.9 us) | 10.01 (15 us) | 14.8 us at ss_cold |
| reset_held_slow | at most 0.12 V | 0.08 uV (120.0 mV) | 0.01 uV (120.0 mV) | 0.83 uV (120.0 mV) | 0.07 uV (120.0 mV) | 20.79 uV (120.0 mV) | 120.0 mV at ff_hot |
| reset_held_brownout | at most 0.12 V | 0.07 uV (120.0 mV) | 0.02 uV (120.0 mV) | 0.82 uV (120.0 mV) | 0.06 uV (120.0 mV) | 20.77 uV (120.0 mV) | 120.0 mV at ff_hot |
| ready_after_settle | at most 1 % | 0.01376 (0.986 %) | 0.008611 (0.991 %) | 0.09443 (0.906 %) | 0.06651 (0.933 %) | 0.1003 (0.9 %) | 0.9 % at ff_hot |
| ready_mismatch | at most 25 us |  | 20.95 to 21.81 (3.19 us) |  |  |  | 3.19 us at ss_cold |
| vcore_release | 0.75 to 1 V | 0.84128 (91.3 mV) | 0.8646 (114.6 mV) | 0.85142 (101.4 mV) | 0.82227 (72.3 mV) | 0.9028 (97.2 mV) | 72.3 mV at ff_cold |
| vref_drift | at most 0.4 % | 0.2651 (0.135 %) | 0.3286 (0.0714 %) |  | 0.358 (0.042 %) |  | 0.042 % at ff_cold |
| psrr_1mhz | at least 40 dB | 48.87 (8.87 dB) | 49.78 (9.78 dB) | 53.93 (13.9 dB) | 46.7 (6.7 dB) | 47.02 (7.02 dB) | 6.7 dB at ff_cold |
| second_state | at most 0.2 % | 0.0002501 (0.2 %) | 0.0003312 (0.2 %) | 0.0004131 (0.2 %) | 0.00025 (0.2 %) | 0.0003352 (0.2 %) | 0.2 % at ss_hot |
| ready_in_second_state | at most 1 % | 0.1442 (0.856 %) | 0.09424 (0.906 %) | 0.2042 (0.796 %) | 0.1218 (0.878 %) | 0.1852 (0.815 %) | 0.796 % at ss_hot |
| no_reset_on_steps | 0 | 0 | 0 | 0 | 0 | 0 | none allowed |
| wakeup_high_supply | at most 25 us |  | 21.38 (3.62 us) |  |  |  | 3.62 us at ss_cold |
| wakeup_worst_phase | at most 23 us |  | 21.03 to 21.99 (1.01 us) |  |  |  | 1.01 us at ss_cold |
| reset_held_low_supply | at most 0.12 V |  |  |  | 0.07 uV (120.0 mV) | 20.77 uV (120.0 mV) | 120.0 mV at ff_hot |

Run T took 12 min 17 s of wall time and 96.0 minutes of summed CPU time for
the whole job (netlisting, synthesis, tests and sign-off), alone on the
machine. Runs R and S, the CI runs of commits c438be9 and 829b5d6, ended
SIGNOFF FAIL: R on a stop of the slowramp bench at ff_cold
(doc/failures/crossing-stops.rst) and S on a check of the cycle bench that
still assumed eight counted cycles (doc/failures/cycle-count-check.rst). Run
P (commit a5ab916) and the earlier runs H to O are the ones that findings
R29 to R36, R42 and R44 of the design review come from.

The error budget of the trimmed trip point, per corner and term by term with
the worst sample beside the nominal run, is in doc/error_budget.rst (from
run P's samples and `make error-budget`, on the circuit before the VDD
qualifier and the count of five). The crossings of process, supply
and passives that the specification's ranges allow are in doc/crossings.rst
(`make crossings`), with what they found and what is still open.

In power-down at ff_hot the supply deck of run T reads 9.64 nA in all. Over 8
mismatch samples at ss_cold on the circuit of commit 2cbcc0e (`make
startup-mismatch`, 2026-12-25), vref came within 1% 6.69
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
| `make test` | the tests that CI runs: the Tcl unit tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make hysteresis-codes` | hysteresis at trim codes 1000 and 0111 at -40 C and 125 C (recorded run) |
| `make bandgap-mismatch` | vref over 30 mismatch seeds at 27 C and its residual at -40 C and 125 C after a 27 C correction (recorded run) |
| `make startup-mismatch` | the startup bench over 8 mismatch samples at ss_cold, where ready's current check has least margin (recorded run) |
| `make crossings` | every bench once at the eight crossings of benches/crossings.toml: the slow process at 3.6 V, the fast process at 3.0 V, and passives against transistors (recorded run, doc/crossings.rst) |
| `make error-budget RUN=...` | trip runs without mismatch at the five corners, then doc/error_budget.rst from them and the mismatch samples of the last `signoff run` |

The project needs `signoff`, the sign-off command installed on the machine,
besides ngspice (with its Icarus Verilog bridge for d_cosim), Icarus
Verilog, xschem, Yosys with read_slang, Tcl with tcllib and the IHP SG13G2
kit under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is
signed off. Until every row is met, `signoff run` ends SIGNOFF OPEN and the
open items stand in signoff/pending, which CI prints. `.ci/run` installs Tcl,
tcllib, ngspice, xschem and Icarus Verilog from the distribution where the
machine lacks them. No package named by the specification had to be replaced.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, the scripts that type out the divider string and the HBT arrays |
| spice/ | sense_core, taut_rail, and the sequencer for the analog benches (its mapped cells in Icarus through d_cosim) |
| rtl/ | wakeup_sequencer.sv, its Yosys script, and the script that turns the mapped netlist into Icarus code |
| benches/ | plain ngspice decks, the command benches (trip, cycle and hysteresis codes, Tcl) with their shared procedures, the mismatch decks, and the configuration of the crossings |
| tcl/ | extraction library, trim script and the trip point's error budget, netlist converter |
| signoff/ | configuration, locked limits copy, pending list |
| tests/ | Tcl tests and their cases |
| doc/ | datasheet, design review, crossings, error budget, design failure notes, the generator of the README's table of results |
