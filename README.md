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
is built yet). Run A is `bash .ci/run` on a clean clone of commit 5f81915
(options reltol 1e-4), 2026-12-25, 2121 s. Run B is the same command on commit
5f4c8a6, whose options were reltol 1e-3 with a 1 TOhm node shunt. Runs C1 to
C3 are single benches on the schematic of commit 988b52b, which moved the
bandgap's power-down switch (finding R18 of the design review), 2026-12-25:
C1 `signoff sim signoff/taut_rail.toml supply --corner tt`, C2 the same at
`--corner ff_hot`, C3 `signoff sim signoff/taut_rail.toml cycle --corner tt`
(19 min). Run D is `bash .ci/run` on a clean clone of commit e690b09 (the
same circuit), 2026-12-25, 33 min on 8 cores; it ended SIGNOFF FAIL because
both ff_cold runs of the ramp bench stopped and row reset_held had no pending
entry, which signoff/pending now holds. Many runs still stop in ngspice with
'timestep too small', most in the bandgap's HBT array during power-up, which
finding R13 of the design review traces to the chattering start-up kick
(doc/failures/hbt-array-convergence.rst), so most rows are open and stand in
signoff/pending.

| row | limit | figure | source, run | status |
|---|---|---|---|---|
| trip_trimmed | 2.807 to 2.893 V | 2.829 to 2.894 V over 23 of 50 samples | schematic, D | open: runs stop; two ss_hot samples are up to 1.6 mV high |
| trip_untrimmed | 2.7075 to 2.9925 V | 2.847 to 2.932 V over 23 of 50 samples | schematic, D | open: runs stop |
| hysteresis | 40 to 80 mV | 55.6 to 57.5 mV over 23 of 50 samples | schematic, D | open: runs stop |
| detection_delay | at most 5 us | 0 us at four corners (rst_n low 0.08 to 0.66 us before the crossing) | schematic, D | open: ff_cold stops |
| reset_held | at most 0.12 V | 20.8 uV at ff_hot, worst of 8 runs | schematic, D | open: both ff_cold runs stop |
| wakeup | at most 25 us | 13.5 to 16.5 us at tt, ss_hot and ff_hot | schematic, D | open: ss_cold and ff_cold stop |
| flag_after_settle | at least 0 us | 6.2 to 7.4 us at tt, ss_hot and ff_hot | schematic, D | open: ss_cold and ff_cold stop |
| active_current | at most 40 uA | 15.8 uA at tt (23.7 uA at ff_hot) | schematic, C1, C2 and D | met |
| powerdown_current | at most 1 uA at ff_hot | 0.0099 uA at ff_hot (0.0012 uA at tt) | schematic, C1, C2 and D | met |
| hbt_stress | at most 1.2 V | 1.134 V at ss_cold, worst of five corners | schematic, D | met |
| function_typical | 0 violations | 0 at tt; power-down current 0.033 uA; rst_n below 0.8 mV after every pd release near the trip point | schematic, C3 and D | met |
| function | 0 violations | 0 at tt and ff_hot; ss_cold, ss_hot and ff_cold stop | schematic, D | open |
| loop_stability | at least 45 deg | not read (see pending) | schematic, D | open |
| startup_bandgap | at most 25 us | 12.3 to 13.7 us at four corners | schematic, D | open: ff_cold stops |
| startup_bias | at most 25 us | 10.0 to 17.7 us at four corners | schematic, D | open: ff_cold stops |
| ready_after_settle (own) | at most 1% | 0.30 to 0.83% at four corners | schematic, D | open: ff_cold stops |
| reset_held_slow (own) | at most 0.12 V | 20.8 uV at ff_hot, worst of tt, ss_cold and ff_hot | schematic, D | open: ss_hot and ff_cold stop |
| ripple_shift (stretch) | -10 to 10 mV | 27.7 to 39.5 mV at tt, ss_hot and ff_hot | schematic, D | missed, recorded; ss_cold and ff_cold give no value |

The bandgap's mismatch run (`make bandgap-mismatch`, 30 seeds at 27 C) gave
sigma(vref) of 0.333% and a residual after the 27 C correction of 0.080% at
-40 C and 0.156% at 125 C (4.44 mV at VDD). It ran on the first cut of the
bandgap, before its ready logic and the capacitor that replaced the dummy
HBT were changed; vref's core is the same.

## Commands

| command | what it does |
|---|---|
| `make run` | the main job: builds the netlists and the sequencer, and runs the whole macro through power-up, brown-out, recovery, power-down and wake-up at the typical corner, printing its figures |
| `make test` | the tests that CI runs: the Tcl unit tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make hysteresis-codes` | hysteresis at trim codes 1000 and 0111 at -40 C and 125 C (recorded run) |
| `make bandgap-mismatch` | vref over 30 mismatch seeds at 27 C and its residual at -40 C and 125 C after a 27 C correction (recorded run) |

The project needs `signoff`, the sign-off command installed on the machine,
besides ngspice, xschem, Yosys with read_slang, Tcl with tcllib and the IHP
SG13G2 kit under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is
signed off. Until every row is met, `signoff run` ends SIGNOFF OPEN and the
open items stand in signoff/pending, which CI prints. `.ci/run` installs Tcl,
tcllib, ngspice and xschem from the distribution where the machine lacks
them. No package named by the specification had to be replaced.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, the scripts that type out the divider string and the HBT arrays |
| spice/ | sense_core and taut_rail |
| rtl/ | wakeup_sequencer.sv and its Yosys script |
| benches/ | command benches (Tcl) and the bandgap mismatch deck |
| tcl/ | extraction library, trim script, netlist converter |
| signoff/ | configuration, locked limits copy, pending list |
| tests/ | Tcl tests and their cases |
| doc/ | datasheet, design review, design failure notes |
