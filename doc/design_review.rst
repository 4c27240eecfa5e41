Design review
=============

The plan was reviewed before design work began, and its findings R1 to R7
were built into the first cut of every block. A second reading of the plan
and the specification added cases 1 to 5 (R8 to R12 below). Each row names
the failing case, its severity, the fix, and the test or run that covers it.
The figures that these runs produce are in the README's table of results.
The figures in the fix column come from the block designers' own decks,
run by hand at tt, ss_cold and ff_hot on 2026-12-25 and not committed; the
bandgap mismatch figure is the run recorded in bandgap_mismatch.rst.

A review of the first landing (its netlists read, its failing power-up runs
reproduced at ff_cold, tt and ff_hot, no mismatch sampled) added R13 to R21.
R18 is repaired; the others are open, with the fix that the review names,
and are not built yet. Their evidence is the review's own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - pd switch in the lower leg charges the tap high in power-down; with
       VDD at 2.83 V the tap falls from above after release and rst_n is
       released for up to 1.4 us below the trip point
     - high
     - hv PMOS pd switch at the VDD end of the divider, hv NMOS clamp on the
       filtered tap, so the tap rises from 0 V
     - cycle bench, pd released with VDD 5 mV and 20 mV below the falling
       trip point and in the middle of the hysteresis band, rst_n below
       0.12 V (rows function_typical and function)
   * - R2
     - hysteresis from a cross-coupled load scales with absolute
       temperature, 47 to 80 mV over -40 to 125 C
     - high
     - hysteresis is a 4-unit rhigh segment at the bottom of the string,
       shorted by vdd_ok low; the comparator keeps a fraction of a mV of
       regeneration
     - row hysteresis with 10 samples at every corner; make target
       ``hysteresis-codes`` (codes 1000 and 0111 at -40 C and 125 C)
   * - R3
     - HBT area mismatch (10% per instance) gives a PTAT vref error that a
       27 C trim leaves one third of at 125 C
     - high
     - QA and QB are arrays of separate unit instances, 16 and 384 (ratio
       24), sigma(vref) 0.33%
     - make target ``bandgap-mismatch`` (30 seeds at 27 C, residual at
       -40 C and 125 C, recorded in the README); row trip_trimmed at ss_hot
       and ff_hot
   * - R4
     - ready from a current comparison rises while vref is still 15% low at
       ff_hot, so reset is released below the trip point
     - high
     - ready requires the core current above 60% of its value, the output
       device off its rails and headroom between VDD and vref, then a delay
       charged by a copy of the core current; any failed check clears the
       delay at once, and a VDD ramp holds it at zero
     - startup bench prints vref's error when ready rises after pd release
       and on 10 us and 100 us ramps (row ready_after_settle, the
       project's own); cycle bench releases pd at VDD = 2.7 V
   * - R5
     - cascodes protect the HBTs only in regulation; with the core off a
       cascode gate from VDD or the bias puts up to 1.5 V on a collector
     - medium
     - cascode gates one replica Vgs above vref, fed from the bias, pulled
       low in pd, so collectors collapse with the core
     - stress bench: every HBT's collector and emitter nets, read from the
       netlist, through power-up, pd entry and release, brown-out to 2.0 V
       and power-down (row hbt_stress)
   * - R6
     - filter time constant from rhigh alone spreads 0.43 to 1.28 us;
       ripple rejection fails at ff_hot and delay at ss_cold
     - medium
     - rppd in series (250 kOhm) with 2.1 pF of cap_cmim, 0.84 to 1.73 us
     - ripple bench at every corner (stretch row ripple_shift); delay bench
       with the trimmed code and with the lowest code that the trim law
       still puts inside 1.5% (row detection_delay)
   * - R7
     - a linear trim law picks the wrong code near the ends of the range
     - medium
     - trim script inverts trip(c) = trip(0) / (1 - c / 125) exactly and
       picks the nearest predicted trip point
     - tests/trim.test; row trip_trimmed
   * - R8
     - ready high with VDD resting near 2.1 V or ramping over 10 ms, where
       vref is out of regulation
     - high
     - a headroom check (a long PMOS from VDD with its gate on vref,
       against 75 nA) clears ready's delay below about 2.3 to 2.5 V, while
       vref holds its 1% band down to about 1.8 V
     - slowramp bench, 10 ms ramps up and down (row reset_held_slow, the
       project's own)
   * - R9
     - the process spread of vref is PTAT too, and a third of it returns at
       125 C after the 27 C trim
     - high
     - measured as part of row trip_trimmed at ss_hot and ff_hot; a PTAT
       trim of the bandgap is not built
     - row trip_trimmed at every corner with 10 samples
   * - R10
     - after pd release with VDD between the trip points the comparator
       starts high while vref is still low
     - high
     - the comparator holds vdd_ok low until ready is high, so the divider
       stays on its rising tap
     - cycle bench releases at 5 mV and 20 mV below the falling trip point
       and inside the hysteresis band
   * - R11
     - vcore rising after VDD gives the sequencer no reset
     - medium
     - power-on clear on vcore in the level shifter holds rst_n low while
       vcore rises and for 0.7 to 2.8 us after
     - cycle bench, vcore off from 350 to 367 us while pd is released at
       360 us: rst_n low after vcore rises and valid no earlier than 8 us
       later
   * - R12
     - the untrimmed trip point is measured only at 27 C, so a hot corner
       can miss 5% unseen
     - medium
     - the trip bench measures code 0000 again at the corner's own
       temperature in the same mismatch sample
     - row trip_untrimmed at every corner
   * - R13
     - the bandgap's start-up kick chatters: sat_n and the stc to st path
       switch the kick on and off 2 to 96 times with steps near 0.3 ns,
       ngspice's solution turns to NaN and the run stops with 'timestep too
       small'; power-up ramps of 8 to 100 us, 3 of 10 runs at ff_cold and 1
       of 7 at ff_hot
     - high
     - open, not built yet: a clean kick, with hysteresis on the sat
       comparator or latched off once the core current is established, and
       the same on stc to st
     - every bench at every corner running to its end; today the stalls
       listed in signoff/pending
   * - R14
     - vcas is pinned near VDD at low supply, so the HBT collectors sit
       below their bases: 100 us ramp at ff_cold, Vbc +0.42 V on QB and
       +0.50 V on QA near VDD = 1.5 V; ff_hot, vref overshoots to 1.34 V
     - high
     - open, not built yet: kick and output device held off until VDD clears
       the base plus a cascode Vgs, or a cascode bias that keeps the
       collectors above the bases
     - not yet: the stress bench prints Vce only, not the forward Vbc
   * - R15
     - vref follows supply steps through the Miller capacitor from db: tt,
       VDD 3.3 V to 3.1 V in 0.33 us moves vref from 1.199 V to 0.954 V and
       1.439 V, ready falls and rst_n is low 6.9 us; 100 mV of 1 MHz ripple
       swings vref 1.105 to 1.286 V
     - high
     - open, not built yet: compensation that keeps db tracking VDD, PSRR of
       at least 40 dB at 1 MHz, no reset for steps inside 3.0 to 3.6 V
     - ripple bench (stretch row ripple_shift, missed); no supply-step bench
       yet
   * - R16
     - vref rises 1.00% (tt) and 1.31% (ss) from 27 C to 125 C, 28 to 37 mV
       at VDD against 9 mV budgeted; an ss_hot sample trimmed at 27 C reads
       2.901 V
     - high
     - open, not built yet: PTAT gain about 5% lower, zero drift near 40 C,
       vref brought back to 1.2 V
     - row trip_trimmed at ss_hot and ff_hot
   * - R17
     - ready's core-current check (Mok 200.1 nA against Mokn 188.7 nA at
       ss_cold) has 6% of margin against a sigma of about 7.5%; a 7 mV shift
       on Mokn's gate holds ready low for 150 us and rst_n never rises
     - high
     - open, not built yet: threshold near a third of the core current,
       larger devices, 3-sigma margin at every corner
     - not yet: no bench samples mismatch in ready's detectors
   * - R18
     - 1.45 uA in power-down: Mhp's gate is vref, which is 0 V in pd, so Mhp
       is fully on while Mhd clamps its drain to vss; tt and ff_hot
     - high
     - fixed: pd switch Mhs in Mhp's source (doc/failures/powerdown-
       current.rst); supply bench 0.0012 uA at tt and 0.0099 uA at ff_hot,
       single-bench runs named in the README
     - supply bench at ff_hot (row powerdown_current); cycle bench at tt
       (row function_typical)
   * - R19
     - M11's body on the power-on clear node forward-biases its drain and
       charges the clear node to 0.38 V within 1 us of vcore rising; vcore
       ramped from 0 V in 10 us, rst_n rises at vcore = 0.53 V, and ramps
       slower than about 4 us get no reset
     - medium
     - open, not built yet: body to vcore and a detector that holds rst_n
       until vcore is in its operating range
     - not yet: the cycle bench brings vcore back in 1 us, not slowly
   * - R20
     - the loop bench breaks at the divider input, where vref's other loads
       leave further loops closed, so voltage and current injection disagree
       and no phase margin is read
     - medium
     - open, not built yet: a break that the whole loop passes, checked
       against the step response
     - row loop_stability (open)
   * - R21
     - the cycle bench at tt runs about 24 min; 400 separate HBT units cost
       3.0 ms per Newton iteration against 1.25 ms with two instances
       carrying m
     - medium
     - open, not built yet: fewer units at sigma(vref) of at most 0.45%,
       steps that follow the signals, summed simulation time of a sign-off
       run within 100 minutes
     - CI wall time, named in the README
