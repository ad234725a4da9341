fatchop design review
=====================

The plan of the channel was reviewed twice before design work went on: once on the first plan
(R1 to R14), and once on the results of the first landing (R15 to R19), after which the revised
plan was read again (V1 to V4). Two cases came from a second reading of the first plan (S1, S2).
A third round, once every row was met, took the built channel (W1 to W5) and the plan's SC notch
mode (N1 to N5); W6 and W7 were found in later runs of the notch mode, and W8 by reading the
offset row over the bridge's common-mode range.
Each finding was a concrete failing case. The table gives, for each, its severity, the fix or the
reason for none, the test or run that covers it and what that gave.

Severity is *high* where the finding breaks a binding row of the specification, *medium* where it
breaks a project row or the sign-off itself, and *low* where it leaves a figure unreported.
Rows L1 to L3 cover the drawn core: R1's charge term as the core's wiring can spoil it, and the
two kit rules that the project also measures with its own script.

Figures name the run that made them and its netlist. "Whole run" is a whole
``signoff run signoff/fatchop.toml`` of the commit named; until fc_core was drawn every block was
simulated from its schematic (the runs of commit f192f6b), and since then the channel's benches
simulate fc_core's extraction (capacitance only) with the other blocks on their schematics.
``signoff sim`` runs are named with their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Switch charge into unequal source impedances: 2 f_ch q (R_IM - R_IP) is 51 uV per fC with RG of 100 kOhm
     - high
     - RG 15 kOhm, charge-balanced CMOS switches at VDD/2, the term in the offset budget
     - bench offset_eq (INP's leg raised to IM's source resistance) beside bench offset; row offset_equal_source
     - offset_eq 1.83 uV at tt, 0.82 at slow, 2.22 at fast (whole run of commit f192f6b); beside the nominal offset at tt of 0.128 uV (make demo) the switch-charge term is about -1.7 uV; row met at every corner
   * - R2
     - The modulator's dead time leaves the current-mode demodulators without a path
     - high
     - the demodulators get their own phases inside the modulator's dead time (made before they break since R15)
     - row fold_step (function bench, folding nodes' largest excursion at a chop edge, at most 150 mV)
     - fold_step 32.3 mV at tt, 30.4 at slow, 27.1 at fast (whole run of commit f192f6b); met. The first landing's 246 to 335 mV is R15
   * - R3
     - The class-AB bias had no source
     - medium
     - fc_bias makes VABN and VABP once for fc_fold and fc_out
     - supply bench prints iq_out_ua, the output pair's quiescent current
     - iq_out_ua 67.2 uA at tt and 94.7 uA at fast (supply bench, whole run of commit f192f6b)
   * - R4
     - Power-down path through the floating class-AB devices
     - high
     - their gates go to the rails in power-down
     - row idd_off at fast; supply bench prints igpgn_off_na
     - igpgn_off_na 0.0002 nA at tt and 0.037 nA at fast; idd_off 0.069 uA at fast, row met (whole run of commit f192f6b)
   * - R5
     - Enable undefined without the logic supply
     - high
     - fc_ls's enable has no latch: a missing VDL leaves EN_L at 0 and ENH low, and every phase static
     - bench sequencing (make sequencing, outside CI) at slow and fast, rows sequencing_disabled, sequencing_current, sequencing_return of sweeps/fatchop_sweeps.toml
     - VDD first with VDL absent for 50 us, VDL removed while enabled, EN low while chopping, phase A held and released, at slow and fast (make sequencing, commit 634ab5c): ENH at most 0.12 uV, supply current 0.018 to 0.19 uA while off, and the averaged output back to the function bench's figure (-0.089 to +0.027 mV) after every case; rows met; doc/sweeps.md. With fc_notch and trtol = 1 (signoff sim of sequencing, working tree of commit f6aa70f): ENH at most 0.16 uV, 0.017 to 0.529 uA while off, errors -0.203 mV at slow and -0.179 mV at fast; rows met; VDL absent is held in CI by row idd_off_novdl (W7)
   * - R6
     - Skewed process never run: the level shifter may not flip at sf, -40 C, 3.6 V, VDL 1.08 V
     - high
     - crossing corners (sf, fs, slow at 3.6 V, fast at 3.0 V, passives against transistors) in sweeps/fatchop_sweeps.toml
     - make crossings: ls_timing, startup and stability at the six crossings, the static bench with 4 seeds
     - at slow 3.6 V, fast 3.0 V, sf, fs and passives against transistors (make crossings, commit 634ab5c): dead time 15.2 to 28.4 ns, overlap 0.56 to 0.91 ns, duty error at most 0.42 ns, phase margin 82.8 to 87.6 deg, loop gain at 10 Hz 72.7 to 84.4 dB, t_ref at most 1.39 us; every row met but the startup bench at fs, which stopped in ngspice during its VDL ramp; again with fc_core extracted and the logic supply stepped (make crossings, commit 4f4de54) it runs at fs and stops at sf 1.2 ns after EN falls for its enable pulse; with the controller from the flow's netlist (make crossings, commit 8e361a9) the start-up bench runs at all six crossings and the stability bench stops at sf in one operating-point transient; with trtol = 1 (signoff sim, working tree of commit f6aa70f) the stability benches run at all six, phase margin 82.2 to 87.3 deg; doc/sweeps.md
   * - R7
     - Phase margin taken with the output at a rail
     - medium
     - VD = +10, +10, -10 mV at the three common modes
     - stability bench prints vout at each point
     - V(OUT) 0.54, 1.99 and 2.76 V at tt, 0.54, 1.84 and 2.45 V at slow (VDD 3.0 V), 0.53, 2.13 and 3.07 V at fast (VDD 3.6 V), in both phases: at least 0.53 V from either rail (whole run of commit f192f6b)
   * - R8
     - Benches could not reach their points: OUT and the network's end were one node
     - medium
     - the top's OUTF pin, tied to OUT but in the stability bench
     - row loop_broken (loop gain at 10 Hz through the probe, at least 60 dB)
     - 74.9 to 82.3 dB at tt, 74.0 to 80.8 at slow, 73.9 to 84.1 at fast (whole run of commit f192f6b); row loop_broken met at every corner, where the first landing gave 53.7 dB at fast (design failure notes, loop gain at fast)
   * - R9
     - Noise row against the channel's noise
     - medium
     - RG 15 kOhm; the row on the amplifier as a follower; the channel's floor from the model
     - row noise (noise bench, held phases, .noise estimate); row channel_floor (model bench: the held amplifier's white level, 4kT RG (39/40)^2 and RF/40 at the corner's temperature); the model bench fails when any device's noise term in the held follower's .noise is negative or nan
     - noise 16.6 nV/rtHz at tt, 15.5 at slow, 16.9 at fast in both held phases with fc_core extracted; channel floor 21.7, 19.9 and 22.6 nV/rtHz (model); no negative or nan noise term at any corner (whole run of commit c156feb); both rows met
   * - R10
     - RF's distributed capacitance in the loop
     - high
     - RF as 39 series rppd units, so the distributed pole is simulated
     - row phase_margin (stability bench, both held phases, three common modes)
     - phase margin 82.9 to 87.4 deg over the corners, phases and common modes (whole run of commit f192f6b); met
   * - R11
     - Start-up shown only for a fast ramp
     - high
     - 10 us and 2 ms ramps and a 1 us enable pulse
     - row startup (three values)
     - t_ref_us 0, 0 and 1.23 us at tt, 0, 0 and 1.28 us at slow, 0, 0 and 1.17 us at fast (whole run of commit f192f6b); met, the slow 2 ms ramp included (design failure notes, runs that stop)
   * - R12
     - CI time: a gain sample needs about 200 s from a cold start
     - medium
     - budget in core-seconds (R18)
     - README, bench timings
     - covered by R18
   * - R13
     - Ripple estimate 2 pi too small
     - low
     - ripple about pi GBW T Vos_raw; stretch row
     - stretch row ripple
     - ripple 3.8 to 73.6 mVpp over the 20 seeds at tt and 2 over 50 mVpp in the direct mode, 0.155 to 0.275 mVpp at OUTN in the notch mode (whole run of commit 6567955, whose mismatch draws take in fc_notch's devices); 3.9 to 46.8 mVpp at commit c156feb, none over 50 mVpp; 6.9 to 77.0 mVpp and 6 over at commit f2e3dfa; 6.7 to 54.4 mVpp and 2 over on the schematic (commit f192f6b); printed
   * - R14
     - Offset divided by the wrong gain
     - medium
     - Gb from the network's design values, printed by the benches
     - offset bench divides by gb; test_offset_known_mean_and_ripple; the held-phase tester's test_known_offset_recovered_from_a_record (100 uV planted in a synthetic record, recovered within 2 %, where dividing by 40 or a factor of 2 fails)
     - gb = 33.9286 printed by every offset run; both tests pass (make test, commit c156feb)
   * - S1
     - Start-up and wake rows pass a channel that never starts
     - high
     - final values from separate runs checked as conducting; the last entry into the band is timed
     - tests test_wake_of_a_channel_that_never_starts_is_not_a_pass, test_wake_final_run_not_conducting_fails, test_startup_stuck_reference_fails
     - the three tests pass (make test)
   * - S2
     - The phase-margin row cannot see the Miller loop through the cascodes
     - medium
     - a current step into OUT with the choppers held
     - row ringing (at most 10 % residual ringing)
     - ring_pct 0.018 to 0.060 % over the six points at each corner (whole run of commit f192f6b); met
   * - R15
     - The demodulators' gap still starved the folding nodes: 246 to 335 mV at each chop edge
     - high
     - fc_ls sets the new demodulator pair at once and releases the old one only once the new one conducts, through a resistor
     - rows demodulator_overlap (0.5 to 1 ns), demodulator_inside, demodulator_before_make (ls_timing) and fold_step (function)
     - overlap 0.71 to 0.74 ns at tt, 0.63 to 0.66 at slow, 0.78 to 0.81 at fast; starts 4.4 to 4.7 ns after the modulator's turn-off and ends 11.6 to 15.2 ns before its turn-on; fold_step 27.1 to 32.3 mV (whole run of commit f192f6b); all met. At the crossings: 0.56 to 0.91 ns, dead time 15.2 to 28.4 ns (make crossings, commit 634ab5c)
   * - R16
     - The residual offset is a static, unchopped term: sigma 12.4 uV, worst -52.3 uV at slow
     - high
     - the static term traced to the NMOS cascodes by turning mismatch off per group (design failure notes); four times the cascodes', pairs', mirror's and sources' gate area; longer mirror and sources
     - row offset (20 seeds a corner); static bench (make static) prints raw, static, chopped and dynamic terms per seed
     - with fc_core extracted, offset -12.6 to +4.3 uV at tt, -14.6 to +3.5 at slow, -10.7 to +5.7 at fast over 20 seeds each (whole run of commit 6567955, whose draws take in fc_notch's devices), -7.2 to +4.8, -8.1 to +3.9 and -6.3 to +5.9 uV at commit c156feb, -7.6 to +6.8, -9.3 to +6.9 and -6.4 to +8.6 uV at commit f2e3dfa; on the schematic -8.6 to +10.2, -11.3 to +9.2 and -6.8 to +11.5 uV (commit f192f6b): under the 25 uV target. Static bench: static term sigma 3.8, 3.9 and 3.7 uV, chopped less static sigma 1.5, 2.0 and 1.4 uV at tt, slow, fast (make static, commit 634ab5c); doc/sweeps.md
   * - R17
     - Runs stop in ngspice at switching edges ("timestep too small", step 6e-21 s)
     - high
     - causes cut out in small decks and removed in the benches and fc_ls: default reltol, no node shunts, supplies in 20 ns, bridge excited from VDD, 0.1 ns logic edges, controller co-simulated, fc_ls with four slow ramps in place of sixteen slow stages, held-phase benches with static logic inputs, the start-up bench's logic supply stepped in 0.1 ns
     - every run of the whole sign-off; reproducers in benches/stops (make stops)
     - every run of the whole sign-off ends (whole run of commit f2e3dfa, fc_core extracted); the gain run that stopped at slow, seed 10, on the schematic (commit f192f6b) runs, and the two runs that stopped once the core was extracted (a stability case at tt, the start-up bench at slow) were traced to the benches' own logic input cells and run (failure notes, entry 23). Reproducers (make stops, slow, 16 seeds): the kit flip-flop behind a kit inverter with a 5 ns input edge stops at 8 of 16 seeds, with a 0.1 ns edge at none; the channel powered up over 1 us now runs all 16 (make stops, commit 634ab5c); with the controller from the flow's netlist (commit c156feb) every run of the whole sign-off ends again; at the crossings the start-up bench now runs at sf, and the stability bench stops there in one operating-point transient, which one-cell changes to the controller each let run (make crossings, commit 8e361a9; pending, fatchop_sweeps:spec:phase_margin)
   * - R18
     - CI does not fit: about 31,000 core-seconds
     - high
     - controller co-simulated through d_cosim, gain points as steps within one run, shorter power-up, fewer edges in fc_ls
     - README, bench timings (whole run's core-seconds)
     - whole .ci/run 22.1 minutes with fc_core extracted, the model, logic and flow benches and four planted faults; the channel's runs 9,123 core-seconds on 8 cores, against 12,000 (whole run of commit c156feb); 16.6 minutes and 7,276 core-seconds before the model and the logic (commit f2e3dfa)
   * - R19
     - The first command of the README fails: make demo stops after its first bench
     - medium
     - one signoff sim call; scripts/demo_figures.py fails only when a figure was not measured
     - make demo on a fresh clone; tests/test_demo_figures.py
     - make demo prints the four benches' figures and the rows' states and exits 0, 82 s on 8 cores (commit 634ab5c); the script's five tests pass
   * - V1
     - Run ceilings did not fit the CI budget
     - medium
     - ceilings from a measured d_cosim run; the 2 ms start-up ramp with the clock stopped
     - README, bench timings
     - offset run 17 to 21 s and gain seed 106 to 144 s (whole run of commit f192f6b), inside the 45 s ceiling and at most 1.2 times the 120 s one; every other run at most 173 s; the 2 ms ramp runs with the clock stopped
   * - V2
     - The bound on the raw offset was already broken: one seed at 3.8 mV
     - high
     - chopped devices at four times their gate area
     - static bench prints each seed's raw offset and chopped-less-held term; stretch row raw_offset (3 sigma under 3 mV)
     - raw offset sigma 573, 568 and 573 uV at tt, slow, fast over 20 seeds, three sigma 1.7 mV (make static, commit 634ab5c); the first landing's 1.4 to 1.7 mV sigma halved; chopped less held -3.3 to +4.3 uV
   * - V3
     - The demodulators' overlap makes a term that held phases cannot see
     - high
     - overlap 0.5 to 1 ns counted while both switches conduct
     - row demodulator_overlap at every corner
     - 0.63 to 0.81 ns at every corner (whole run of commit f192f6b); met
   * - V4
     - A d_cosim controller can start unknown and draws no supply current
     - high
     - RST_N low across a clock edge in every d_cosim bench; supply, start-up, function and sequencing on transistor cells
     - rows offset_chopping, offset_equal_source_chopping, gain_chopping, wake_chopping, chopping; row idd_off on transistor cells
     - chop_periods 2 (offset, offset_eq), 4 (gain), 10 (wake, function); idd_off 0.405 uA at fast on the flow's transistor cells (whole run of commit 6567955; 0.097 uA at commit c156feb, before fc_notch); met. The controller's reset test in Icarus counts no unknown output after reset, on the RTL and on the flow's gates (row logic_unknown)
   * - L1
     - R1 in the drawn core: a capacitance that differs between IP and IM, or between the phases, moves charge into unequal source impedances at every chop edge; one slipped letter in the NMOS pair's pattern (ABBB for ABBA) puts 92 fF between them
     - high
     - both pairs common-centroid (ABBA over BAAB, point-symmetric rails, every column crossing both rows whole), the modulator mirrored about its centre, IP and IM tracks each run past the other output's strips (failure notes, entry 21)
     - row input_cap_phase in signoff/fatchop_core.toml (bench core_cap: phase A less B at IP and at IM, IP less IM in each phase, at most 30 fF from the offset budget); planted fault pattern_slip
     - -0.17 to +0.11 fF at tt, slow and fast on the extracted core, against 809 to 815 fF at each input (signoff run of fatchop_core in the whole run of commit f2e3dfa); the planted slip is caught by LVS and by the row at -92.3 fF
   * - L2
     - Latch-up: the kit's deck passes an N+ area when any part of it lies within 20 um of a substrate tie, so a long NMOS row's far end can sit 25 um away
     - medium
     - p+ rings to VSS around the NMOS pair with its tail and around the PMOS pair's well; the project's script measures the farthest point of every N+ area from its nearest contacted tie
     - scripts/kit_rules.py on the drawn core in make test; its tests (tests/test_kit_rules.py) place N+ at 19.5 and 20.5 um, 15 and 30 um, and a long strip with its far end at 25 um
     - worst 14.6 um, at the middle of the NMOS pair (make rules in the whole run of commit f2e3dfa); met
   * - L3
     - Wide-line spacing: the wide rails and columns of the core need 0.22 um (Metal1) and 0.24 um (Metal2 to 5) beside them over a run above 1 um
     - low
     - none needed: the rails and columns were drawn with 0.44 um or more beside them
     - scripts/kit_rules.py in make test; the kit's DRC in signoff/fatchop_core.toml
     - no space under 0.44 um (Metal1) or 0.48 um (Metal2, Metal3) beside a wide line, no line wider than 10 um, nothing on Metal4, Metal5 or TopMetal2 (make rules in the whole run of commit f2e3dfa); DRC zero errors
   * - W1
     - The model's open-loop gain is below the simulator's resolution: A = H/(1 - H) of the held follower gave 174.7 dB at tt and a negative figure at slow, against a loop gain of 74 to 84 dB at 10 Hz
     - medium
     - found to be the follower's common-mode gain (H/(1 - H) = (Ad + Acm/2)/(1 - Acm), Acm 0.988 at tt), not rounding; A0 now from the loop broken by a voltage injected between OUT and IM, OUT loaded by the network (failure notes, entry 36)
     - model bench prints a0_db, beta, loop_dc_db, lg10_model_db and fc_model_khz beside the stability bench's lg10_db and fc_khz; tests/test_model.py (A0 from an injected loop gain, the common-mode overstatement at Acm 0.988 and 1.012)
     - A0 133.86, 134.30 and 130.41 dB at tt, slow and fast; A0 times beta 103.12, 103.47 and 99.79 dB; the model's loop gain at 10 Hz 82.295, 80.755 and 84.093 dB against the stability bench's 82.298, 80.759 and 84.095 dB, crossover 130.78, 109.38 and 162.40 kHz against 130.71, 109.34 and 162.15 kHz (model and stability benches, signoff sim, fc_core extracted); met
   * - W2
     - A failed measurement repeats the previous case's figure in the stability bench's loop over its cases
     - medium
     - benches/tian.inc clears each case's figures to a value no measurement gives and prints only what was measured, shared by the stability decks
     - tests/test_tian.py runs tests/cases/tian_no_crossing.sp, a two-pole loop whose second case has no crossing
     - the case with no crossing prints no pm_deg and no fc_khz, the others their known margins (pytest in every CI run); met
   * - W3
     - The enable inrush is not stated
     - low
     - not built yet
     - none yet: listed in signoff/pending (enable_inrush)
     - open
   * - W4
     - The first commands a newcomer types are not at the top, and the datasheet's plots need matplotlib, which nothing installed
     - low
     - the README opens with "Getting started" (.ci/run, make demo); make plots installs matplotlib and draws the plots from the sign-off's run folders, running the sign-off and the records first where they are missing
     - make plots on the clone of the CI run, with an empty HOME
     - make plots on the clone of the whole .ci/run of commit 6567955 with an empty HOME: installed matplotlib, ran make records (the sign-off's folders were there) and wrote the datasheet's eight plots in doc/, exit 0 in 17.5 minutes; met
   * - W5
     - The drawn core adds a systematic offset (-2.58 uV at tt extracted against +0.13 uV on the schematic)
     - low
     - not built yet
     - none yet: listed in signoff/pending (core_systematic_offset)
     - open
   * - W6
     - Output stage oscillates near 200 MHz in the notch's gaps
     - high
     - 4 pF and 2 kOhm from each output gate to its rail
     - notch_gap_ringing
     - 0.100 to 0.247 % over 15 draws (CI run of f6aa70f); up to 96 % before; met
   * - W7
     - VDL absent: NQ_L's and NB_L's shifters float, 6.42 uA at fast
     - high
     - XRQ and XRB hold them from ENHB
     - idd_off_novdl, novdl_disabled
     - 0.071 uA (CI run of f6aa70f); met
   * - W8
     - Offset misses at the common-mode ends (-58.9 uV at 0.2 V)
     - high
     - modulator switches at the kit's least width, NMOS cascodes at L = 4 um
     - offset_cm_low, offset_cm_high
     - -34.6 to +38.7 uV at the ends (CI run of fa1a216); met
   * - N1
     - The notch could neither stop nor track: NQ_L and NB_L low is a running code, and no code joined OUTN to OUT
     - high
     - NS_L: low opens both banks and joins OUTN to OUT; fc_ctrl holds it low while NE, EN or RST_N is low or a phase is held, and for a whole period after, releasing it at a quarter point; the first period after a release primes all four capacitors from OUTN while it tracks (failure notes, entry 32)
     - rows notch_wake, notch_function and notch_phase_margin at tt, slow and fast; the logic bench's notch checks on the RTL and the gates; planted fault notch_primed_slip (row notch_wake_tt)
     - notch_wake 16.5, 12.5 and 16.5 us, notch_function -0.229, -0.303 and -0.138 mV, notch_phase_margin 83.7, 84.3 and 82.8 deg at tt, slow and fast; the planted fault leaves OUTN unsettled at the run's end (no t_wake_us), so notch_wake_tt fails; logic bench 0 failures on RTL and gates (the whole .ci/run of commit 6567955, fc_core extracted); met
   * - N2
     - The test mode froze the notch: NQ_L from PH_L stops while a phase is held
     - high
     - NQ_L from the divider, running while a phase is held; NS_L low while a phase is held, so OUTN tracks OUT
     - the model bench's held-phase run in the notch mode, the tester's terms from OUT and from OUTN; the logic bench checks NQ_L against the divider while a phase is held
     - raw, static and chopped terms at OUTN less those at OUT: -0.0018, -0.0018 and -0.37 uV at tt, -0.012, -0.012 and -0.36 uV at slow, 0.00002, -0.0012 and -0.40 uV at fast (model bench, signoff sim, fc_core extracted); met
   * - N3
     - The notch benches broke the CI budget
     - medium
     - one notch run measured before the benches were written; runs from the tracking state; wake and function from one run per corner; the gain bench's first level at the rails shortened from 26 to 21 us, since undone, as it read the gain before the level had settled (design failure notes, entry 38); the gain bench as one run, which takes about the CPU time of its three
     - the README's timing table of the whole run
     - open: the whole .ci/run of commit fa1a216 took 33,631 core-seconds (33,308 for the channel's benches, 323 for its planted faults) in 75.4 minutes, against 12,000 (hard limit 14,400); offset_cm takes 16,633, the gain bench 5,054 and the notch's seeds 3,785; attempts: the notch runs from the tracking state with wake and function from one run, the gain bench's first level shortened (undone, entry 38), the gain bench as one run a seed (no CPU saving, entry 38), the held benches' steps widened from 2 to 5 ns where they still run; listed in signoff/pending (ci_budget)
   * - N4
     - The notch's offset row ran fewer seeds than the offset row
     - high
     - notch_offset on the offset row's 20 seeds at tt, slow and fast
     - row notch_offset (and notch_ripple at tt, notch_chopping)
     - notch_offset -16.4 to +1.5, -18.5 to +0.02 and -14.7 to +3.9 uV at tt, slow and fast over 20 seeds each, notch_ripple 0.155 to 0.275 mVpp at tt, settle_uv at most 1.41 uV (the whole .ci/run of commit 6567955, fc_core extracted); met
   * - N5
     - A passive OUTN cannot feed a sampling converter that resets its capacitor
     - medium
     - OUTN is for a capacitive input that keeps its charge; the datasheet says so, and a converter that resets its input takes OUT and averages
     - bench notch_reset_adc outside CI (make notch_sweeps): a 10 pF input reset to VCM once a period at a chop edge, read as it opens, VD = 10 mV
     - readings 226.2, 235.9 and 215.2 mV above VCM against about 339 mV, an error of -113.2, -107.5 and -119.5 mV at tt, slow and fast (signoff sim of notch_reset_adc, schematic); recorded, not a row
