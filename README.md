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
is built yet), from run O: `bash .ci/run` on a clean clone of commit a475f2f
with an empty HOME, 2026-12-25, on 8 cores, which ended SIGNOFF OPEN with
every run at every corner and sample finished. Its wall and CPU times are
given below. The earlier sign-off runs H to N of `signoff run
signoff/taut_rail.toml` (H on commit f72c1d5 to N on commit f0f8ad2 with the
trip deck's 50 ns steps) are the ones that findings R29 to R36 of the design
review come from. The mismatch rows sample 10 seeds at each corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| trip_trimmed | 2.807 to 2.893 V | 2.839 to 2.861 | 2.845 to 2.869 | 2.847 to 2.867 | 2.853 to 2.871 | 2.833 to 2.853 | met on the schematic; extraction pending |
| trip_untrimmed | 2.7075 to 2.9925 V | 2.829 to 2.869 | 2.851 to 2.893 | 2.857 to 2.897 | 2.831 to 2.871 | 2.813 to 2.853 | met on the schematic; extraction pending |
| hysteresis | 40 to 80 mV | 56.9 to 59.1 | 57.4 to 59.7 | 56.9 to 59.2 | 57.5 to 58.7 | 56.4 to 57.6 | met on the schematic; extraction pending |
| detection_delay | at most 5 us | 1.73 | 2.24 | 2.02 | 1.33 | 1.29 | met on the schematic; extraction pending |
| reset_held, 10 and 100 us ramps | at most 0.12 V | 0.07 uV | 0.01 uV | 0.82 uV | 0.06 uV | 20.8 uV | met |
| wakeup | at most 25 us | 17.5 | 22.5 | 18.5 | 18.5 | 17.5 | met |
| flag_after_settle | at least 0 us | 4.37 | 4.81 | 4.36 | 6.61 | 8.02 | met |
| active_current | at most 40 uA | 16.7 | | | | | met |
| powerdown_current | at most 1 uA at ff_hot | | | | | 0.0092 | met |
| hbt_stress | at most 1.2 V | 0.873 | 0.988 | 0.727 | 1.000 | 0.732 | met |
| function_typical | 0 violations | 0 | | | | | met |
| function | 0 violations | 0 | 0 | 0 | 0 | 0 | met |
| loop_stability | at least 45 deg | 87.1 | 85.6 | 85.5 | 89.3 | 89.3 | met |
| startup_bandgap | at most 25 us | 12.3 | 14.2 | 14.7 | 11.2 | 11.0 | met |
| startup_bias | at most 25 us | 10.1 | 10.2 | 10.0 | 10.1 | 10.0 | met |
| reset_held_slow (own), 10 ms ramps | at most 0.12 V | 0.07 uV | 0.01 uV | 0.83 uV | 0.07 uV | 20.8 uV | met |
| ready_after_settle (own) | at most 1% | 0.060 | 0.012 | 0.277 | 0.057 | 0.036 | met |
| vcore_release (own) | 0.75 to 1.0 V | 0.847 | 0.878 | 0.861 | 0.822 | 0.903 | met |
| vref_drift (own) | at most 0.4% | 0.263 | 0.336 | | 0.357 | | met |
| psrr_1mhz (own) | at least 40 dB | 49.2 | 49.8 | 41.0 | 41.0 | 42.2 | met |
| no_reset_on_steps (own) | 0 resets | 0 | 0 | 0 | 0 | 0 | met |
| trip_trimmed_1pct (stretch) | 2.8215 to 2.8785 V | as trip_trimmed | | | | | met |
| ripple_shift (stretch) | -10 to 10 mV | 4.08 | -0.02 | 4.08 | 4.51 | 4.59 | met |

In power-down at ff_hot the supply deck reads 1.42 nA in the bias cell,
1.53 nA in the bandgap, 6.08 nA in sense_core and 0.18 nA in the level
shifter. A blank cell is a
corner that the row does not name. vref_drift runs its own temperatures, so
its ss_cold and ff_cold columns stand for ss and ff at -40, 27 and 125 C.

Over 8 mismatch samples at ss_cold (`make startup-mismatch`, 2026-12-25),
ready rose 6.69 to 6.94 us after pd release in every sample, with vref
within 0.018% of its final value. The bandgap's mismatch run (`make
bandgap-mismatch`, doc/bandgap_mismatch.rst) gave sigma(vref) of 0.514% and a
residual after the 27 C trim of 0.106% at -40 C and 0.164% at 125 C.

The whole-circuit cycle bench at tt (`signoff sim signoff/taut_rail.toml
cycle --corner tt`, alone on this 8-core machine) took 19 min on commit
988b52b and 2 min 21 s on commit abcfc4e, which runs 144 HBT units in place
of 400 and the sequencer's cells in Icarus. Run O took 11 min 12 s of wall time
and 83.7 minutes of summed CPU time (ngspice, with the netlisting,
synthesis and Tcl tests besides).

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
| doc/ | datasheet, design review, crossings, error budget, design failure notes |
