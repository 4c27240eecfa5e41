Design review
=============

The plan was reviewed before design work began, and its findings R1 to R7
were built into the first cut of every block. A second reading of the plan
and the specification added cases 1 to 5 (R8 to R12 below). Each row names
the failing case, its severity, the fix, and the test or run that covers it.
The figures that these runs produce are in the README's table of results.
The figures in the fix column of R1 to R12 come from single-block decks run
outside CI at tt, ss_cold and ff_hot on 2026-12-25, which were not committed.
The bandgap mismatch figure is the run recorded in bandgap_mismatch.rst.

A review of the first landing (its netlists read, its failing power-up runs
reproduced at ff_cold, tt and ff_hot, no mismatch sampled) added R13 to R21.
The bandgap was then given a second architecture (equal HBT arrays at a
current-density ratio of 8, an NMOS follower output, a continuous start-up
kick), and its plan went with the specification to a reviewer who had no
part in it, who added R22 to R28 from small decks of its own at the five
corners, with ideal bias currents and no mismatch. The sign-off runs H to J
of the issue that built those repairs added R29 to R36 from their own
stops and violations. The crossings of process, supply and passives
(doc/crossings.rst) added R37 to R41 and R43, and a wake-up figure that moved with
an unrelated change added R42, and a stop in a sign-off run R44. A review of
the landing at commit f95bcc7 (CI on a clean clone and whole-macro decks at
tt, ss_cold and ff_hot) added R45 to R48. The VDD qualifier that repairs R45
went with the specification to a reviewer who had no part in it, who added
R49 to R51 from reduced decks of its own, and the new vcore detector of R46
went the same way and added R52 to R55. Runs O, P, R, S and T are sign-off runs
named in the README; single benches name their command.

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
       ``hysteresis-codes`` (codes 1000 and 0111 at -40 C and 125 C), run
       on 2026-12-25 on the circuit of commit a0c2c16: 48.1 to 51.0 mV at
       code 1000 and 65.4 to 69.0 mV at code 0111 over ss_cold, ss_hot,
       ff_cold and ff_hot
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
     - fixed: one current comparator (kick) drives a long PMOS (Msu) into
       drive with no gain stage between, so the kick fades out as the core
       current passes 59 to 71% of nominal; the ready delay has no latch.
       Stops at other sharp events remain (doc/failures/hbt-array-
       convergence.rst)
     - every power-up of the startup, supply, stress, ramp, delay, psrr and
       step decks at the five corners; the stops that remain are listed in
       signoff/pending from run O
   * - R14
     - vcas is pinned near VDD at low supply, so the HBT collectors sit
       below their bases: 100 us ramp at ff_cold, Vbc +0.42 V on QB and
       +0.50 V on QA near VDD = 1.5 V; ff_hot, vref overshoots to 1.34 V
     - high
     - fixed: the follower output cannot lift vref above VDD minus its Vgs,
       and the cascode gates sit a replica Vgs above sense, 0.25 V above the
       cascodes' own; largest forward Vbc 0.49 V at ss_cold, in power-down
       entry or brown-out, against 0.50 V before
     - stress deck (hbt_vce_max_v, hbt_vbc_max_v) on 10 us and 100 us ramps,
       pd entry and release and brown-out, every corner
   * - R15
     - vref follows supply steps through the Miller capacitor from db: tt,
       VDD 3.3 V to 3.1 V in 0.33 us moves vref from 1.199 V to 0.954 V and
       1.439 V, ready falls and rst_n is low 6.9 us; 100 mV of 1 MHz ripple
       swings vref 1.105 to 1.286 V
     - high
     - fixed: NMOS source follower on vref, Cc of 3.7 pF from drive to vss
       and 150 fF from the mirror node to VDD (doc/failures/bandgap-follower-
       psrr.rst); steps move vref by 6.0 to 7.0 mV with no reset
     - psrr deck (own row psrr_1mhz, 42.1 to 59.1 dB), step deck (own row
       no_reset_on_steps, 0 resets), ripple deck (stretch row, 0.0 to 4.6
       mV), delay deck (signed delay, 1.2 to 2.2 us)
   * - R16
     - vref rises 1.00% (tt) and 1.31% (ss) from 27 C to 125 C, 28 to 37 mV
       at VDD against 9 mV budgeted; an ss_hot sample trimmed at 27 C reads
       2.901 V
     - high
     - fixed: Rr2 to Rr1 set for zero drift near 40 C and Rt for 1.200 V;
       largest change from 27 C is 0.26% (tt), 0.35% (ss, 125 C) and 0.36%
       (ff, -40 C)
     - drift deck (own row vref_drift, at most 0.4%) at tt, ss_cold and
       ff_cold; row trip_trimmed at ss_hot and ff_hot
   * - R17
     - ready's core-current check (Mok 200.1 nA against Mokn 188.7 nA at
       ss_cold) has 6% of margin against a sigma of about 7.5%; a 7 mV shift
       on Mokn's gate holds ready low for 150 us and rst_n never rises
     - high
     - fixed: one comparator for kick and ready, a copy of the QB current
       against 59 to 71% of it from the bias current, so the core current
       exceeds the threshold by 41 to 69% at every corner; Mkn is 66 um2
     - startup deck at every corner; make startup-mismatch, 8 samples at
       ss_cold, vref within 1% 6.69 to 6.94 us and ready 13.51 to 14.20 us
       after pd release in every sample, vref within 0.018% at ready; row
       ready_mismatch, 10 samples at ss_cold
   * - R18
     - 1.45 uA in power-down: Mhp's gate is vref, which is 0 V in pd, so Mhp
       is fully on while Mhd clamps its drain to vss; tt and ff_hot
     - high
     - fixed: pd switch in the first cell's detector; the second bandgap
       has no such detector, and its first schematic drew 36.5 uA from a
       floating node, clamped since (doc/failures/powerdown-floating-
       node.rst); 0.0010 uA at tt and 0.0090 uA at ff_hot
     - supply deck at ff_hot (row powerdown_current), each block's share
       printed beside the total: bias 1.42 nA, bandgap 1.53 nA, sense_core
       6.08 nA, level shifter 0.18 nA (run O)
   * - R19
     - M11's body on the power-on clear node forward-biases its drain and
       charges the clear node to 0.38 V within 1 us of vcore rising; vcore
       ramped from 0 V in 10 us, rst_n rises at vcore = 0.53 V, and ramps
       slower than about 4 us get no reset
     - medium
     - fixed: M11's body on vcore and a level detector on vcore (M9 against
       R2) ahead of the delay (doc/failures/power-on-clear-bypass.rst);
       rst_n rises at vcore 0.82 to 0.90 V on 1 ms ramps
     - vcore_ramp deck (own row vcore_release, 0.75 to 1.0 V)
   * - R20
     - the loop bench breaks at the divider input, where vref's other loads
       leave further loops closed, so voltage and current injection disagree
       and no phase margin is read
     - medium
     - fixed: the bandgap has a sense pin that every feedback path passes,
       and the loop deck breaks there with double injection and checks the
       closed-loop step (0% overshoot for 85 to 89 degrees)
     - loop deck (row loop_stability) at every corner
   * - R21
     - the cycle bench at tt runs about 24 min; 400 separate HBT units cost
       3.0 ms per Newton iteration against 1.25 ms with two instances
       carrying m
     - medium
     - partly fixed: 144 units (72 and 72); sigma(vref) 0.514% and a
       residual after the 27 C trim of 0.106% at -40 C and 0.164% at 125 C
       (make bandgap-mismatch), above the 0.45% aimed at, because the 8 to 1
       mirror and the resistor ratios add to the HBTs' part. This stands,
       because the trimmed trip point holds its 1% with 10 mismatch samples
       at every corner (row trip_trimmed, run P); bench steps
       follow the signals and the sequencer's cells run in Icarus (R29); the
       cycle bench at tt takes 2 min 21 s against 19 min before on this
       machine, and run O 83.7 summed CPU minutes
     - make bandgap-mismatch (doc/bandgap_mismatch.rst); the README's times
       of the cycle bench and of CI (run O)
   * - R22
     - the core current does not show that vref is valid at low VDD; ss_hot,
       VDD 1.64 V, I_B at 73% with vref 36% low; on a 100 us ramp ready
       rises at VDD 1.49 V with vref at 0.663 V (the first schematic: 1.95 V
       and 21% low at tt)
     - high
     - fixed: a replica of an Mpa unit into a replica of Mo on vref clears
       the delay while the mirror is out of headroom (doc/failures/ready-
       headroom.rst); ready falls at 2.41 to 2.57 V and rises at 2.44 to 2.60
       V with vref within 0.5%
     - startup deck, 100 us ramp (own row ready_after_settle); slowramp deck
       (own row reset_held_slow)
   * - R23
     - at ff_hot ready's delay is shorter than vref's settling to 1%: 10 us
       ramp, ready with vref 2.0% low
     - medium
     - fixed: kick threshold raised to 59 to 71% of the core current and Cd
       24 um square (doc/failures/ready-delay-hot.rst), Mch 8 um long (R31);
       vref within 0.28% at ready at every corner in run O
     - startup deck (own row ready_after_settle)
   * - R24
     - ready's switching disturbs vref when the copies on dm leave
       saturation: tt, 10 us ramp, 9 mV dip at 12.9 us
     - medium to low
     - fixed in part: the copies Mkp and Mch are 5 um2 and 4 um2 instead
       of 20 um2, and Mch charges Cd without a latch; not measured on its own
     - startup deck (vref within 0.53% when ready rises)
   * - R25
     - rejection of 1 MHz supply ripple is 29 to 30 dB with 2 pF of Cc; the
       mirror node does not track VDD
     - low
     - fixed: 3.7 pF of Cc, 150 fF from dm to VDD, Mo 4 um long
     - psrr deck (own row psrr_1mhz)
   * - R26
     - a 0.87 tap and vref = 1.2 V cannot both hold, vref 1.162 to 1.186 V
     - low
     - fixed: Rt of 136 um against Rb of 800 um (tap 0.855) for 1.200 V at
       tt
     - drift deck (vref at 27 C)
   * - R27
     - the HBTs run at 44 to 52 nA and 5 to 6 nA per unit, Vbe near 0.58 V,
       below the kit model's stated Vbe range of 0.65 to 0.96 V
     - low
     - not fixed: denser units would need fewer of them or more current,
       and both cost mismatch or budget; drift and curvature figures are
       extrapolated by the model and say so here
     - none
   * - R28
     - the mismatch budget leaves out the 8 to 1 PMOS mirror, 0.21% of vref
       for each 1% of ratio error
     - low
     - measured: with the mirror at four times its area sigma(vref) fell
       from 0.555% to 0.494% (first resistor widths), but the larger gates
       slowed the start-up and the settling (with Cd 20 um square, ready
       rose with vref 4.9% low at ff_hot), so the mirror stays at 20 um2 per
       unit; the residual after the 27 C trim hardly moved
     - make bandgap-mismatch (doc/bandgap_mismatch.rst)
   * - R29
     - the kit's flip-flop stops ngspice's transient at clock edges with
       every node NaN; in run H the wake deck at ss_cold stopped at 37.5 us
       and the cycle bench at four corners, and one sg13g2_dfrbpq_1 in a
       toggle deck stops on its own at mos ss and ff
     - high
     - the analog benches run the mapped cells in Icarus inside ngspice
       (d_cosim) with their pin loads and a kit buffer on valid; the
       tolerance options of the clocked benches are gone
       (doc/failures/kit-flip-flop-stall.rst)
     - wake deck and cycle bench at the five corners, run O
   * - R30
     - rst_n is released while ready is still below VDD/2: ff_hot, ready
       at 1.68 V, because ready drives the stack device XM2 directly and
       switches it near one threshold
     - high
     - two hv inverters on ready (M24 to M27), the first with a strong
       PMOS; release at 0.59 to 0.68 of VDD over the corners (level shifter
       deck, 10 us ramp)
     - cycle bench (rows function_typical and function), run O
   * - R31
     - pd released inside the hysteresis band at ff_hot: ready rises with
       vref 0.95% low at VDD 2.86 V, the rising trip point sits level with
       VDD, and rst_n pulses high for 21 ns
     - high
     - Mch is 8 um long, so the ready delay is 1.6 times longer; vref is
       0.07% low at ready in that case (doc/failures/ready-before-
       settle.rst)
     - cycle bench (rst_n after each release near the trip point), startup
       deck (own row ready_after_settle), wake deck, run O
   * - R32
     - the loop deck's operating point at ss_cold falls back to ngspice's
       transient operating point, since the powered-down comparator has no
       Newton solution, and the HBTs linearised there read the return ratio
       at 180 degrees
     - medium
     - the loop deck loads vref with the comparator's input gate (14 fF)
       in place of the powered-down sense_core, so every corner linearises
       at a Newton solution
     - loop deck (row loop_stability) at the five corners, run O
   * - R33
     - the comparator's weak pull-up, five 0.45/20 um PMOS in series, has
       inner nodes that jump by up to 0.47 V a step near VDD = 1 V; the
       stress deck at ff_cold stopped in 4 of 48 power-ups
     - medium
     - one 0.45/100 um PMOS (0 of 48), and one 0.15/30 um lv PMOS for the
       level shifter's string (doc/failures/weak-string-stall.rst)
     - stress deck at the five corners, run O
   * - R34
     - the trip deck stopped as the comparator's output edge fell inside
       one 100 ns step (2 of 16 offset ramps at ff_cold sample 4), and the
       ripple deck's power-up stopped in 500 ns steps near VDD = 0.55 V (7
       of 12 ramps at ss_cold)
     - medium
     - the trip deck steps at most 50 ns (0 of 16) and the ripple deck's
       power-up 200 ns (0 of 12); no device is named as the cause
     - trip and ripple decks at every corner and sample, run O
   * - R35
     - vcore returns in 1 us while ready is low (cycle bench, ss_cold,
       367.5 us): M3 cannot lift sense at vcore near 0.5 V, and rst_n
       follows vcore to 0.57 V
     - high
     - C3, 20 fF from sense to vcore, lifts sense with the rail
       (doc/failures/core-rail-return.rst); rst_n below 0.8 mV in the same
       deck
     - cycle bench at the five corners, run O
   * - R36
     - the power-on clear keeps 0.32 V on its capacitor through a 16 us
       vcore dropout, which reads as powered once vcore passes about 0.5 V;
       with ready and vdd_ok high the release on the returning rail rests
       on the clear alone
     - medium
     - M29 (hv, gate on vcore) against a weak pull-up from VDD (M28,
       0.3/100 um, switched by M31 on ready_n) raises core_off once vcore
       falls under 0.40 to 0.68 V, and M30 then empties clear and over
       (doc/failures/core-rail-dropout.rst); rst_n rises on the returning
       rail as on a ramp from 0 V, for 0.17 to 0.48 uA from VDD while ready
       is high and only leakage in power-down
     - vcore_ramp deck (row vcore_release) with dropouts of 2, 16 and 200 us
       returning in 1 and 10 us, `signoff sim signoff/taut_rail.toml
       vcore_ramp` at the five corners: 0.30 V at tt, ss_cold, ss_hot and
       ff_cold before the fix, 0.822 to 0.903 V after
   * - R37
     - fast process at -40 C with VDD at 3.6 V and wcs passives: the loop
       deck's operating point, and a transient from it, hold vref at 1.92 V
       with QA saturated, Mo off and ready high, since the headroom
       replica's copies of the QB current return through vref
     - high
     - the replica carries half of an Mpa unit, and Mfo clears ready's
       delay while Mo is off (doc/failures/bandgap-second-state.rst)
     - recovery deck (rows second_state and ready_in_second_state) at the
       five corners and the eight crossings of benches/crossings.toml:
       vref 60.9% high after 60 us at ff_cold_passives_wcs before the fix,
       within 0.0004% everywhere after
   * - R38
     - slow process at 125 C with VDD at 3.0 V and bcs passives: 35.0 dB
       of rejection at 1 MHz (39.7 dB at -40 C), since the bias cell's pg
       lags VDD behind Mn2's drain capacitance and Mch, in triode once
       ready is high, ties the mirror node dm to the still delay node
     - medium
     - Cp, 180 fF from VDD to pg, and Msd, which opens Mch's drain from
       dly once ready is high, with a weak keeper Mkeep on dly
       (doc/failures/bandgap-psrr-passives.rst)
     - psrr deck (row psrr_1mhz) at the five corners and the eight
       crossings: 42.3 to 54.0 dB after the fix, 35.0 to 50.5 dB before
   * - R39
     - vref drifts 0.466% from 27 C with the fast process and wcs passives,
       over the project's own 0.4%; the trimmed trip point stays within
       11.4 mV of 2.85 V there
     - low
     - not fixed; listed in signoff/pending (crossing-vref-drift-passives)
     - ``make crossings``, doc/crossings.rst
   * - R40
     - on the 100 us ramp to 3.0 V with the fast process, steps of 2 us
       took 60 mV of VDD at a time through power-up and ngspice stopped
     - medium
     - 200 ns steps on both ramps (doc/failures/ramp-timestep.rst)
     - row reset_held_low_supply at ff_cold and ff_hot
   * - R41
     - wake-up is longest with the slow process cold at 3.6 V: rst_n 13.96
       to 14.75 us after pd release over 10 samples, so valid can come
       24.75 us after release with the clock in the worst phase; the cycle
       bench's clock stopped before the edge at 24.5 us
     - medium
     - the cycle bench's clock windows reach the edge 24.5 us after each
       release; the margin is not widened
     - row wakeup_high_supply; cycle bench at ss_cold_3v6,
       doc/crossings.rst
   * - R42
     - the sequencer's adc bridge passed x inside a 20 mV band, and a clock
       edge through x was two posedges in Icarus, so valid rose nine edges
       after rst_n instead of ten in some runs (wake-up up to 1 us early,
       run O included)
     - medium
     - the bridge's thresholds are both half of vcore
       (doc/failures/cosim-double-clock.rst)
     - rows wakeup, flag_after_settle and function, run P
   * - R43
     - the slowramp and stress benches stop at four crossings (ff_cold_3v0,
       ff_cold_passives_wcs, ff_hot_passives_wcs); in each, Newton fails on
       one 150 to 340 ns step through a switching chain (the headroom check
       at start-up and on the ramp down, ready's rise after the brown-out,
       the comparator's output at the falling trip point), and ngspice
       restarts PSP103 from the failed iterate until every node is NaN
     - medium
     - not fixed, no circuit fault found (R48); listed in signoff/pending
       (crossing-slowramp-stop, crossing-stress-stops)
     - ``make crossings`` on commit 69c83d7, doc/crossings.rst,
       doc/failures/crossing-stops.rst
   * - R44
     - the trip bench's trim pins fell with its last points, switching the
       mux at once, and ngspice stopped there at ss_cold in one sample
     - medium
     - the pins are held 1 us past the end
       (doc/failures/trim-pins-at-end.rst)
     - rows trip_trimmed, trip_untrimmed and hysteresis, run P
   * - R45
     - a short brown-out releases reset on its return: VDD from 3.3 V to
       0.6 V in 0.5 us, 2 us there, back in 1 us; vdd_ok and ready keep
       their high state at VDD and the stack conducts from about 0.7 V of
       VDD, so rst_n rises to vcore for 0.22 us at VDD 0.70 to 1.30 V (tt)
     - high
     - M35 at the foot of the stack, gated by vdd_valid from two hv PMOS
       diodes and R3 from VDD, so the stack cannot conduct below 1.44 to
       2.29 V of VDD over the corners in a DC sweep outside CI
       (doc/failures/brownout-release.rst)
     - brownout deck (row reset_held_brownout), `signoff sim
       signoff/taut_rail.toml brownout --corner CORNER --samples 0`: highest
       rst_n 1.081 to 1.322 V at the five corners before the fix, at most
       21 uV after; run T
   * - R46
     - the power-on clear's release point reads 1.017 V at ss_hot with bcs
       passives and 0.748 V at ff_hot with wcs passives, and with ready low
       through a vcore dropout and rising during the return rst_n is
       released from about 0.49 V of vcore
     - medium
     - partly fixed: M31 takes its gate from pd instead of ready_n, so the
       clear is emptied through any dropout out of power-down and a return
       with ready rising is released as a ramp from 0 V
       (doc/failures/core-rail-return-ready.rst); the passives crossings
       stay open in signoff/pending (crossing-vcore-release-passives),
       because the detector that fixes them (R52 to R55) stopped ngspice
     - vcore_ramp deck (row vcore_release) with ready low through the
       dropout and rising at 0.3 and 0.7 of the return or 5 us after it,
       and with 20 mV of 1 MHz ripple: 0.724 V at ff_cold and an early
       release at tt before the fix, 0.822 to 0.903 V with one release in
       every case after; 10 mismatch samples at tt, ss_hot, ff_cold
       and ff_hot, 0.798 to 0.954 V at mean and 3 sigma, and 5 of 10
       stopped at ss_cold (signoff/pending); run T
   * - R47
     - wake-up has 1.49 us of margin at ss_cold with the clock in one
       phase; with rst_n at 13.96 to 14.75 us over 10 samples at 3.6 V and
       the clock in its worst phase valid can come at 24.75 us
     - medium
     - the sequencer counts five cycles instead of eight; the wake deck's
       worst_phase mode holds the clock until rst_n rises, so the first edge
       that can count comes one period less 2 ns later. A shorter ready
       delay (Cd 23.3 um with six cycles) centred the window as well, but
       the slowramp bench then stopped at ff_cold (run R, R48)
     - row wakeup_worst_phase (ss_cold, 3.6 V, 10 samples, at most
       23 us): 21.03 to 21.99 us; flag_after_settle at least 2.65 us at the
       five corners (`signoff sim signoff/taut_rail.toml wake`); run T
   * - R48
     - the stress and slowramp benches stop at ff_cold_3v0, ff_cold with
       wcs passives and ff_hot with wcs passives, with every node at NaN
     - medium
     - no circuit fault found: at each stop Newton fails on one step
       through a normal switching event and ngspice restarts the PSP devices
       from the failed iterate; no deck of one to three devices stops
       (doc/failures/crossing-stops.rst). When the same stop reached ff_cold
       in run R, with Cd at 23.3 um, neither breakpoint windows nor finer
       uniform steps cured it, and Cd went back to 24 um; both benches'
       crossing stops stay in signoff/pending (crossing-slowramp-stop,
       crossing-stress-stops)
     - the four runs of doc/failures/crossing-stops.rst; run R; slowramp and
       stress at the five corners in run T
   * - R49
     - review of the qualifier: with R3 at 3.4 MOhm its own substrate
       capacitance (about 50 fF at each end) holds vdd_valid for 0.17 to
       0.47 us after VDD falls, so in a reduced bench with vdd_ok and ready
       held high a fall to 0.6 V in 0.1 us with a 0.2 us rest left rst_n
       high at ff_hot and ss_hot
     - high
     - R3 is 0.85 MOhm (4 bends instead of 19), so vdd_valid falls in tens
       of ns; the chain draws 1.1 to 3.2 uA at 3.0 V
     - the brownout deck's last brown-out (0.1 us fall, 0.2 us rest), which
       passes with either resistor in the whole macro because vdd_ok and
       ready fall there; the review's reduced bench
   * - R50
     - review of the qualifier: if pd reached the level shifter at 1.2 V,
       M32 would stay on and the chain would draw 1.23 uA in power-down at
       ff_hot with bcs passives
     - medium
     - no change: pd is a VDD-domain pin of the macro (datasheet, pins), as
       at the bias cell and the bandgap
     - supply deck (row powerdown_current), run T
   * - R51
     - review of the qualifier: M3 lifts sense in 0.1 to 0.2 us once the
       stack opens, so a brown-out that returns within that time can leave
       rst_n high
     - low
     - no change: a brown-out shorter than the detection delay may pass
       without a reset, and the brownout deck rests at least 0.2 us
     - brownout deck; row detection_delay
   * - R52
     - review of the vref detector: with its rising threshold at 0.873 V, a
       1 us return at ss_hot with bcs passives releases at 0.983 V nominal
       and 1.006 V at 3 sigma (40 samples, ideal vref), 1.019 V with the
       bandgap's own vref there
     - high
     - in the built detector ref is 0.7 of vref (0.84 V rising, 0.79 to
       0.80 V falling); with working breakpoint windows 1 us returns read
       0.894 to 0.916 V at the five corners and 0.883 to 0.912 V over 10
       samples at tt and at ff_cold; the samples at the passives crossings
       were not repeated with those windows
     - a mismatch run of that detector outside CI, recorded in
       doc/failures/core-rail-return-ready.rst; the detector is not in the
       macro
   * - R53
     - review of the vref detector: with 100 to 200 ns steps a 1 us return
       reads up to 146 mV away from its value at 1 to 5 ns steps
     - medium
     - the vref detector's deck needed breakpoints about 1 ns apart through
       each 1 us return, and about 3 min of CPU per corner; the landed power-on
       clear releases 1 to 2 us after its threshold, so its deck reads 1 us
       returns at the full rail with 100 ns steps and 10 us returns to about
       12 mV
     - vcore_ramp deck, run T
   * - R54
     - review of the vref detector: its hysteresis switched a unit of a
       19.3 MOhm divider, whose own capacitance delays it by about 1.3 us,
       so 10 mV of 1 MHz ripple on a 1 ms vcore ramp released rst_n twice
       at tt and ss_hot
     - medium
     - in the built detector the hysteresis is a mirror leg switched by
       core_ok inside the comparator, and 20 mV of ripple gave one release
       at every corner; the ripple case is in the vcore_ramp deck, where the
       landed power-on clear also releases once
     - vcore_ramp deck, case ramp_1ms_ripple, run T
   * - R55
     - review of the vref detector: with the bandgap and bias in its deck,
       the plan's bench would take about 90 s per corner and push the
       benches past 100 CPU minutes
     - low
     - the CI deck drives the level shifter's inputs from sources and takes
       15 to 16 s per corner
     - vcore_ramp deck, run T

The review of the first landing also named lesser points, which the second
bandgap settles: its ratioed current devices are 0.5 um wide or more (Mb1
1 um, Mkn 3 um); it has no saturation detector, so no node of that kind
floats in power-down; and Cc goes from drive to vss, so the kick can no
longer pull vref below ground after pd release.
