# Design failures met while building fatchop

Each entry: what failed, in which run, its cause and its fix.

1. **Class-AB bias replica out of scale.** Bring-up operating point (held phase A, tt, 10 mV):
   the VABN stack's output-device replica was W 4u while the output NMOS had been resized to
   W 18u, so the translinear loop no longer set 60 uA in the output pair. Cause: the replica was
   not resized with the device it copies. Fix: replica W 1.5u (1/12 of 18u), as the stage's
   header says; the supply bench prints the output pair's current (iq_out_ua).
2. **Powered-down operating point does not converge.** supply bench, tt, EN low from t = 0:
   ngspice's DC solution (gmin and source stepping, transient operating point) fails. Cause: in
   power-down the folded cascode's and the input pairs' inner nodes (tail TP, mirror branch GPM,
   GNM, CNM) sit between devices that are all off, so only leakage defines them. Fix in the
   benches: every transient bench powers up from all nodes at 0 (uic, supplies ramped in 1 us),
   as the chip does; only the small-signal benches (stability, noise, ringing), held in one phase
   and enabled, start from an operating point. Still open in the circuit: power-down clamps on
   those nodes need the enable inside fc_core and fc_fold, whose ports carry none.
3. **Loop gain read as zero far above crossover.** stability bench, tt: `db()` of the loop gain
   failed with "argument out of range" at the phase-B points. Cause: near 1 GHz Tian's two ratios
   round so that T = (Tv Ti - 1)/(Tv + Ti + 2) is exactly 0. Fix: the sweep ends at 100 MHz
   (crossover is near 0.1 MHz) and the magnitude gets a 1e-30 floor before dB.
4. **No DC solution for the whole channel with the level shifters' enable.** function bench,
   tt: with fc_ls as transistors (not with an ideal enable) gmin stepping, source stepping and
   the transient operating point all failed, every node NaN. Cause: while the solver steps, the
   enable passes through low values, and in power-down the cascode sources CP and CN and the
   folding nodes behind the demodulators were left between devices that are all off. Bisected
   by replacing fc_ls's outputs with ideal sources one group at a time (the phases made no
   difference, the enable did). Fix: two minimum-size power-down clamps in fc_out, CP to VDD and
   CN to VSS (off when enabled); the channel's operating point then converges.
5. **Level shifter with a pulse-set latch.** First fc_ls (an edge-triggered NOR latch set by
   pulses from the level shifter's fast edges, RC delay lines): its own bench, which ramps the
   supplies from 0, passed; its DC operating point at full supply did not converge on its own
   (nodes NaN), and in the channel the transient stopped at chop edges with "timestep too small".
   Cause: with both set pulses inactive the latch has no defined DC state. Fix: fc_ls redrawn
   with no latch but the level shifter itself: requests from the shifter's two fast (pull-down)
   edges, identical delay chains, the modulator phases as request AND delayed request, and the
   demodulators as an interlocked NOR pair. Its operating point converges alone; the channel's
   transient benches power up from 0 (entry 2).
6. **Demodulator gap 8 ns.** fc_ls block bench, tt: with one slow inverter per delay stage the
   chain's rising and falling delays differed by 8 ns (the long PMOS against the long NMOS), and
   the interlocked demodulators waited for the later of the two requests. Fix: each delay stage is
   two slow inverters in a row, so every edge passes one slow NMOS and one slow PMOS stage; the gap
   is 1.6 ns at tt, 0.9 ns at sf, 2.4 ns at ss and 2.8 ns at fs (the last two over the 2 ns
   target: listed, not fixed).
7. **PHAB copied PHA.** function bench, tt, first run with the redrawn fc_ls: the output sat at
   INN while phase B was held and crept up over tens of microseconds once chopping began
   (out_err_mv -17.7, gain 37.9 at the pins). Cause: the PHAB and PHBB predrivers took PHA and
   PHB, two inversions, so each PMOS switch gate equalled its NMOS gate: in phase B the A
   switches' PMOS and the B switches' NMOS were both on and joined IP to IM. fc_ls's own bench
   measured only edge times, not levels. Fix: PHAB and PHBB are driven from the NAND outputs (the
   complements); the ls_timing bench now prints pair_err_v (the four gate pairs must sum to VDD
   in both phases) under the project row phase_complements.
8. **Transient runs stopping at clock edges.** Whole run on a clean clone: 7 of 20 offset seeds at
   slow and 1 gain seed at tt stopped with "timestep too small" at a clock edge (node clk, inp or
   a level-shifter node), at random times, also during power-up. A second whole run (stopped by
   hand once its offset seeds had run), with a charge tolerance of 1e-16 C and 0.1 fF node
   shunts (cshunt) in the options, stopped again 7 slow seeds (none at tt or fast), each 1 to
   2 ns into an edge of the bench clock. The seven were rerun by hand with one change each:
   without the shunts 3 of 7 still stopped; with rshunt 1e11 1 of 7; with the shunts and rshunt
   2 of 7; with ideal capacitors in place of the kit's cap_cmim 4 of 7; with pivrel 1e-2 3 of 7;
   with itl4 100 the first seed stopped at the same point. Since the shunts and the charge
   tolerance double the time steps, a third whole run went without them: 12 of 20 offset seeds
   stopped at tt, 17 at slow and 3 at fast, many of them during power-up, at the enable's rise
   (nodes ENHB, VBN and fc_bias's ST1). So the two stay in the options. One of the power-up stops
   had a cause in the circuit: entry 11. Otherwise the cause is not found (the reported node is
   often one of the first free nodes of the matrix, inp or clk, so the whole Newton solution
   fails at once). Followed up in entry 12, which removed the shunts and the tight charge
   tolerance again.
9. **Start-up bench stopped at its first time point.** startup bench, tt, powering up from 0 with
   VDL steady at 1.2 V while VDD started at 0. Fix: VDL ramps with VDD over the first 1 us.
   Its next run stopped in benches/chopavg.py: EN now also rises at power-up with the logic
   supply, and the pulse case asked for exactly one rise. Fix: the pulse case is timed from EN's
   rise after its single fall (test_startup_pulse_timed_from_the_rise_after_the_pulse).
10. **No operating point for the AC benches, again.** stability and noise benches, tt, with fc_ls
   as transistors: direct Newton, gmin stepping, source stepping and ngspice's default transient
   operating point (100 ns steps) all failed with every node NaN, so pm_deg, lg10_db and
   vn_1mhz_nv were never printed. Bisected on fc_ls alone: it converged with ideal capacitors in
   place of the kit's cap_cmim (a 55 mOhm resistor in series with the capacitor) or without the
   0.1 fF node shunts (cshunt, then in the options), and failed with both; for the whole
   channel, ideal capacitors with the shunts converged, and no change of options did (noopiter,
   rshunt, gmin, no shunts).
   Cause: the static methods do not converge with the kit's capacitor model in the channel; not
   pinned further. Fix: both benches take their operating point from a transient (ngspice's
   optran, supplies ramped over 1 us, 15 us at steps of at most 5 ns, the choppers held), as the
   chip reaches it (benches/optran.inc); at tt the stability bench then gives 87.6 deg and
   68.8 dB at the 0.2 V common mode in phase A, and the noise bench 17.8 nV/rtHz (signoff sim).
11. **A floating node in the reference's start-up.** startup bench, tt, the enable-pulse run
   stopped with "timestep too small" 2 ns after EN's rise, node ST1 of fc_bias. ST1 lay between
   the start-up detector's two long pull-up PMOS, both gated by ENHB: in power-down both were
   off, and ENHB's rise coupled ST1 0.36 V above VDD, with only junction leakage to bring it
   back (printed from the same run stopped 0.1 ns earlier). Fix: the second device's gate goes
   to VSS, so it is always on and ST1 follows ST, which MSPD holds at VSS in power-down; the
   first device alone, gated by ENHB, still turns the detector off. The pulse run then runs
   through.
12. **Runs that stop in ngspice, looked at in small decks.** The stops of entry 8 all end with a
   step of 6.25e-21 s, so Newton fails at any step size. Small decks cut from run folders are
   kept as reproducers (benches/stops/, run by `make stops` through sweeps/fatchop_sweeps.toml).
   - *A kit cell whose input crawls through its threshold, with a kit flip-flop behind it*
     (flipflop_edge.sp): sg13g2_dfrbp_1 as a divide-by-2, clocked by sg13g2_inv_1 from an ideal
     5 ns edge, slow corner. 8 of 16 mismatch seeds stop within 64 us, always 1.5 to 2 ns into a
     falling edge of the inverter's input (node clk). The same inverter into 2 fF runs at 16 of
     16 (inverter_edge.sp), and so does the flip-flop when the source edge is 0.1 ns
     (flipflop_fast_edge.sp); with 1 ns and 20 ns edges 2 and 3 of 16 stopped. Every sequential
     cell tried stops (dfrbp_1, dfrbp_2, dfrbpq_1, sdfrbp_1, a dllr_1/dlhr_1 latch pair), also
     behind an extra buf_1, also at 27 C, with trap or first-order gear, with KLU, gmin 1e-10, a
     1 kOhm source or a decoupled VDL. In copies of the kit's model cards, turning off the lv
     NMOS gate-to-channel tunnelling current (iginvlw = 0) left 1 of 16 seeds stopping, and its
     whole gate current (swigate = 0) 2 of 16, so the kit's lv NMOS gate-current evaluation takes
     part. The cause lies in the kit's model, which the project does not change. The kit's issue
     'Glitch in capacitance evaluation' does not show in this kit: the gate charge and the
     reported cgg and cgb of hv and lv devices are smooth to 1 mV steps, also with the switches'
     source and drain at 0.2 V and at VDD - 0.2 V. Fix in the benches: every logic source
     switches in 0.1 ns, so that each kit input cell makes its own edge, and the controller is
     co-simulated in every channel bench that needs no transistor cells.
   - *The whole channel while its supply ramps* (supply_ramp.sp): the offset set-up with the
     supplies ramped from 0 over 1 us. At slow 5 of 6 seeds stopped at reltol 1e-4 and 2 of 6
     at the default, while VDD passed 1.4 to 1.95 V (nodes inp, st1, vbn, enhb), also with the
     enable and clock held off until 2 us, with 1 GOhm from every node to ground (rshunt), with
     KLU (the same stop time to four digits, so not the linear solver), with ideal capacitors in
     place of cap_cmim and without mismatch. With the supplies ramped in 20 ns the six seeds ran
     through. The startup bench's 2 ms ramp at slow stopped the same way at 0.874 ms (VDD at
     1.31 V, node inp); with the bridge excited from VDD (its common mode VDD/2 all along the
     ramp, as in a ratiometric sensor) it ran through. Fix in the benches: the supplies rise in
     20 ns but in the startup bench, and the bridge is excited from VDD. With these and the
     redrawn fc_ls the reproducer (1 us ramp) ran 16 of 16 slow seeds (`make stops`, commit
     634ab5c), so it no longer reproduces the stop.
   - *The old fc_ls's slow restorers.* With the controller co-simulated, 2 of 10 slow offset
     seeds still stopped about 20 ns after a clock edge, while a slow ramp of fc_ls's delay chain
     was crossing a restoring inverter (hv devices, node inp reported). The redrawn fc_ls (entry
     13) has four slow ramps in place of sixteen slow stages, and the offset bench then ran 60 of
     60 seeds over the three corners. Still open: the gain bench, whose runs are three times
     longer and sit at the common-mode ends, stops at 1 of its 30 seeds at a demodulator edge.
13. **Folding nodes jumping at every chop edge.** function bench, whole run of the first landing:
   the folding nodes moved 288 mV at tt, 246 mV at slow and 335 mV at fast at each chop edge
   (row fold_step, at most 150 mV). Cause: fc_ls's interlocked NOR pair left a 1.2 to 2.4 ns gap
   in which no demodulator switch conducted, and the current-mode demodulators had no path. Fix:
   fc_ls sets the new demodulator pair at once and releases the old one only once the new one
   conducts, through a resistor into the gate's load (NAND and NOR with a keeper). The pairs
   overlap 0.63 to 0.80 ns at tt, slow, fast, sf and fs (row demodulator_overlap), and fold_step
   is 39 to 46 mV at the three corners (function bench, signoff sim, schematic).
14. **Level shifter flipping late at sf.** ls_timing deck at sf (-40 C, 3.6 V, VDL 1.08 V):
   the A-to-B edge came 180 ns late, because MN2 held PH_L at 79 mV through the kit buffer while
   the cross-coupled PMOS (0.5u/0.6u) fought it. The old bench timed everything from PHA, so the
   resulting duty error (12.8 ns at slow, 136 ns at sf) went unseen; at a 3 mV raw offset 12.8 ns
   is worth about 19 uV of residual. Fix: cross-coupled PMOS 0.3u/1.5u, and every event of an
   edge keyed on the shifter's fast falling edge through mirror-image paths; the duty error is at
   most 0.26 ns at the three corners and the crossings (ls_timing prints duty_err_ns).
15. **Icarus runs once in an ngspice process.** gain bench with the co-simulated controller: a
   second transient in the same ngspice process got "This VVP simulation has already run and can
   not be reused" and a controller with no ports; a renamed copy of libvvp crashed in
   codespace_init. Fix: the gain and wake decks run their first case themselves and the others
   in a child ngspice on their own run.sp (the same seed gives the same mismatch draw there).
   The stability, noise and ringing benches keep the standard-cell controller: they run several
   analyses each, and optran holds every source at its t = 0 value, so RST_N could not be
   released across a clock edge during it. In a held phase PH_L does not depend on the divider.
16. **Time steps of the co-simulated benches.** With any XSPICE device in the circuit ngspice
   sets trtol to 1 for the whole circuit, which more than doubles the time points. Restoring 7
   (xtrtol) made the gain bench stop at 9 of 30 seeds over the three corners, and the wake run
   at fast 36 ns after power-up; with ngspice's trtol of 1 the same runs stopped at 1 of 30 gain
   seeds (slow, seed 10) and not in wake (signoff sim of gain and wake, 10 seeds a corner). So
   the co-simulated benches keep trtol 1. Also, d_cosim's sim_args must name the compiled file
   with its .vvp extension.
17. **Gain read low at the 0.2 V common mode.** The first gain bench (six 26 us runs, two
   averaged periods) gave 39.9657 at tt, 0.019 under the long stepped run's 39.9848, because the
   loop (time constant about 2.6 us there) had not settled. Fix: each level of the stepped run
   gets at least seven time constants before its two averaged periods.
18. **The residual offset was the NMOS cascodes'.** Offset bench, first landing: -52.3 to
   +30.2 uV over the seeds that ran, against the budget's 25 uV on the schematic. Holding phase A
   and phase B in one run per seed (static bench) showed the residual to be the held-phase mean,
   an unchopped term. Mismatch left on in one device group at a time (the kit's mm_ok = 0 on
   every other group, in a copy), sigma over 20 seeds at tt of the static term: NMOS cascodes
   12.5 uV, PMOS cascodes 3.4, demodulator switches 1.5, bias 0.7, every other group 0.15 or
   less; of the raw offset: input pairs and tails 0.98 mV, mirror 0.79, folding sources 0.34.
   Cause: a cascode's VGS mismatch moves CN against CNM by about 1.3 mV, and the mirror's drain
   conductance (6.3 uS, an hv NMOS only 0.15 V above saturation) turns that into an unchopped
   current, 1.3 mV x 6.5 uS / 0.57 mS, about 15 uV. Fix: four times the gate area on both
   cascode pairs (NMOS 120u/2u, PMOS 300u/2u), the mirror at 80u/4u and the folding sources at
   200u/4u (a third of the drain conductance), and the pairs at four times their area. After
   it the static term's sigma is 2.8 uV at tt (2.7 from the NMOS cascodes) and the raw offset's
   0.69 mV. Note that mm_ok = 0 shifts the random draws of the devices after it, so each
   group's sigma is its own draw and the groups do not add seed by seed.
19. **Loop gain 53.7 dB at fast with the common mode at 0.2 V.** stability bench, first landing
   (row loop_broken, at least 60 dB). Cause: the PMOS cascodes were in triode there (VDS
   0.12 V against a VDSsat of 0.19 V), because the output PMOS (W/L 240 at L 0.5u) needed only
   0.54 V of VSG. Fix: MPO 60u/1u (VSG 0.77 V there); loop gain at 10 Hz 73.9 to 84.1 dB at every
   corner. Two tries on the way: RCN at 90 kOhm put the mirror branch's NMOS cascode in triode at
   fast and gave a 14 uV systematic static term, and MNO at 18u/1u put GN 64 mV above GNM, so
   the mirror branch's floating source carried 5 uA against 22 uA (2 to 4 uV); MNO 30u/1u
   matches them.
20. **Sequencing spans that caught the supply's return.** First sequencing run: enh_max_v read
   VDD in the VDL-first case, because its span ended at 50 us, the instant VDL returns and the
   channel rightly enables. Fix: each span ends 0.1 us before its supply or enable returns.
21. **INA and INB unequal in the first drawn core.** Extraction of the first cut (Magic,
   capacitance only): 98.0 fF of wiring on INA against 97.4 fF on INB, and IP coupled 0.17 fF
   more to INA than to INB. Cause: the
   TP and TN columns in Metal3 crossed one row of their array whole and the other in part, so
   they ran over the gates of one input only; the upper rows' drain rails were not the lower
   rows' turned by 180 degrees; the IP track crossed only INA's strips; and the NMOS tail sat
   under the B units, its dummies' ties under the A units. Fix: every column crosses both rows
   whole, the rails are point-symmetric, each input track runs on past the other output's
   strips, and the tail keeps 3 um below the pair with its dummies tied along the bottom. After
   it INA has 98.29 fF and INB 98.17 fF, and IP couples 0.437 fF to INA and 0.423 fF to INB.
22. **The planted layout fault's build failed.** First run of fatchop_core's faults: KLayout
   stopped with "No such file or directory: /tmp/ptap1_code_pre.py" in one of the two fault
   builds. Cause: the kit's PCell library writes each preprocessed generator to the temporary
   folder under a fixed name and deletes it after loading, so two KLayout runs at once (the
   two faults build in parallel) remove each other's files. Fix: `make layout` gives each run
   its own TMPDIR; both faults are then caught (LVS, and the capacitance row at -92 fF).
23. **Runs that stopped once fc_core was extracted.** First whole run with the extracted core
   (commit 1046977): every gain and offset run ended, and the gain run that had stopped at slow
   (seed 10) ran, but two others stopped. The stability bench's operating-point transient at tt
   stopped in one case of six (VDD - 0.2 V; phase A with the 1 us ramp, phase B with a 20 ns
   one), and then every later case of that run; the start-up bench at slow stopped 10.8 ns into
   its 2 ms run, inside TM1's input buffer at the bench's own logic supply, while that supply
   was still below the cells' thresholds. Cause: the bench's own logic input cells, whose
   supply crawls up with their inputs (the start-up bench's 20 ns VDL ramp; optran, which ramps
   every source). In a small deck of the failing stability case, wiring the static inputs
   straight from their sources let it run, while other steps (2, 10 ns) and ramps (5 ns to
   1 us) only moved the stop (10 ns broke the fast corner in all three held-phase benches).
   Fix: the held-phase benches (stability, noise, ringing) take their static logic inputs
   straight from their sources (benches/logic_static.inc), and the start-up bench steps VDL and
   its logic inputs up in 0.1 ns at 20 ns, as the logic edges elsewhere.

24. **Output buffers sized for a slack of -980 ns.** First flow run of fc_ctrl: the SDC gave
   PH_L and EN_L an output delay of 1000 ns (settle within half a clock period) and bounded the
   inputs' combinational paths with `set_max_delay 20`. OpenSTA subtracts the output delay from
   a max-delay bound too, so EN to EN_L had to arrive by -980 ns, and the flow's repair put a
   buf_16 on EN_L, a buf_8 on PH_L and another buf_8 before them. Fix: the outputs carry an
   output delay of 0 and `set_max_delay 20` to them, from CLK and from the static and
   asynchronous inputs alike; the flow then keeps a buf_1 on each output (route DRC 0, setup
   slack 18.4 ns at slow, hold slack 0.28 ns at fast, scripts/flow.sh).
25. **No room for the platform's power grid.** Second flow run: with the core sized from the
   cells' area the core was 22 um wide, and pdngen stopped with PDN-0185 because the platform's
   TopMetal1 stripes (offset 13.6 um) and ring do not fit. Fix: a fixed 95 um die with a 60 um
   core (DIE_AREA, CORE_AREA in flow/config.mk); the grid is the platform's own.
26. **The logic bench failing on a correct controller.** First runs of tb/fc_ctrl_tb.sv on the
   RTL, three causes in the bench. Icarus evaluates PH_L's continuous assignment once for each
   input that changes in a time step, so a test-mode change (01 to 00) showed PH_L pulses of
   zero width that no circuit has: the bench now takes PH_L's edges 1 ps after each change.
   Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits, so the fc_ls model
   saw unknown phases: it tests the reduction XOR for x instead. And the random sequence pulsed
   EN low for a few nanoseconds, or dropped the logic supply 12 ns into a chop edge, which
   leaves the behavioural modulator's dead time at 6 ns: the random clears and supply losses
   now last at least 100 ns, and the model judges dead time and overlap only while ENH is high.
   The bench then gave 0 failures, and each of eight edited copies of the RTL (the decode
   swapped, the divider on the falling edge, a synchronous clear, EN_L from EN alone, the clear
   from RST_N alone, a clear to 1, the test mode over the clear, hold as TM1 or TM0) gave
   between 893 and 29822.
27. **Open-loop gain read as negative at slow.** Model bench, first run at slow: the extraction
   stopped because Re(1/A) was -3.77e-8 from 0.1 to 100 Hz in both held phases, where tt gives
   +1.85e-9 (A0 of 174.7 dB). The reading was right: at slow the follower's gain is 1 + 3.8e-8 at low
   frequencies, so the open-loop gain rises through infinity below 0.1 Hz and comes back negative,
   an open-loop pole in the right half-plane near GBW/|A0| = 0.14 Hz from a positive-feedback path
   inside the amplifier (which path was not looked for). Closed, the loop is stable while |A0| > 1,
   and the gain error 1/(beta A0) is 1.3e-6. Fix in the model: A0 keeps its sign, the phase with the
   smaller |A0| is taken, and the bench prints a0 beside a0_db. The circuit is unchanged.
28. **White floor read 11 % low.** Model bench at tt: S = Sw + K/f fitted to the held follower's
   .noise from 0.1 Hz to 100 kHz gave 13.4 nV/rtHz, while the spectrum lies at 15.5 nV/rtHz from 150
   to 250 kHz. Cause: the held amplifier's 1/f part falls as f^-1.04 to f^-1.07, and a slope of
   exactly -1 over five decades leaves too little for the white term. Fix: the fit takes the exponent
   alpha as a third parameter (S = Sw + K/f^alpha), which gives 15.1 nV/rtHz, alpha 1.042 and a
   14 kHz corner at tt; the chop's baseband sum and the band integral use the same alpha.
29. **The command bench's netlist lacks the benches' own kit cells.** First held-phase deck written
   for the model bench: "unknown subckt: sg13g2_inv_1" (the clock's input cell of
   benches/logic_in.inc). Cause: the netlist that signoff writes for a command bench holds the listed
   cells and the kit cells they use, while a deck bench also gets the kit cells that its deck
   instantiates. Fix: the model bench copies each kit cell that its decks use and the netlist lacks
   from the kit's standard-cell SPICE into its run folder (kit_cells.spice).
30. **A crossing run that stops moved with the controller's netlist.** `make crossings` once
   analog/fc_ctrl.spice came from the flow: the start-up bench, which stopped at sf (-40 C, 3.6 V,
   VDL 1.08 V) with the hand-written controller, now runs there, and the stability bench stops
   at sf instead, in the operating-point transient of phase B at VCM = VDD - 0.2 V (every node
   nan, ngspice naming node inp). A deck of that case alone stops the same way in 44 s. It runs
   with the hand-written controller, and with the flow's netlist once any one of four cells is
   changed (the hold buffer for a buf_1, the flip-flop for a dfrbp_1, the input or the output
   buffers left out). A plain transient of the same case with the supplies ramped stops at the
   clock edge at 4.5 us, and runs to the end with the bench's clock held low, while the
   operating-point transient stops with the clock held too. No one cell is the cause, so the stop
   follows the whole netlist's numerics at that corner, as the kit's capacitance glitch of PSP
   103 would give. Not fixed: the case stays listed in signoff/pending (fatchop_sweeps:spec:phase_margin and loop_broken), and every
   run of the CI corners ends with the flow's netlist.
31. **The first fc_notch tripled every bench's time.** Offset bench at tt in the direct mode (NE
   low, the notch idle): 79 s against 28 s without the notch, and 47.9 s against 18.7 s for a
   16 us cut of the same run, with the same time points and Newton iterations. Cause: that notch
   had 184 hv MOS (a gate and a break-before-make driver for each of its seven switch requests),
   and ngspice evaluates every device at every iteration whether it switches or not. Fix: the
   decode moved into the switches (a sampling path is a series of CMOS switches, one for each
   line it depends on) and each line's level shifter gives two phases whose slow rise is the
   non-overlap: 70 hv MOS. The direct offset run then took 56.8 s against 43.3 s for the design
   without the notch, side by side on the loaded machine (+31 %).
32. **Stale capacitors kicked OUT at the release.** notch and notch_wake benches at tt, first
   lean notch: as NS_L rose, bank 0's A capacitor, still at 0 V from power-up, joined OUT, which
   fell by 0.94 V and rose by 0.78 V; the loop's tail left bank 0's first samples 5 to 8 mV off,
   the first share 1.6 mV off, and OUTN reached 0.1 % of its final value 33.5 us after EN. Cause: a
   capacitor that has not sampled since the channel woke holds any charge. Fix: a priming period,
   the first period after a release, in which all four capacitors join OUTN while it still tracks
   OUT; they take OUT's charge while the amplifier recovers, and at NB_L's first rise bank 0 holds
   OUT's value at that quarter point. notch_wake then gave 20.5 us at tt.
33. **The banks' swap stepped OUTN by up to 0.65 mV.** notch_wake at tt with the priming period:
   OUTN moved by 0.35 to 0.65 mV for about 5 ns at each share, outside the 0.1 % band (0.34 mV),
   so the sample-by-sample wake read 40.5 us. Cause: the non-overlap's slow inverter (0.3u/2u)
   delayed the closing phases by under 1 ns, so a bank's hold switch closed while its sampling
   path still conducted, and the opening hold switches (1u/2u) injected their charge into CL
   alone. Fix: a 3 to 5 ns non-overlap (then the shifters' slow rise) and holding switches of
   0.5u/1u: the step fell to 0.15 mV and notch_wake to 20.5 us.
34. **A test-mode change restarted the notch on the gates only.** Logic bench, the flow's gates
   against the reference model: NS_L fell when TM1 TM0 went from 00 to 11 in one step, on the gates
   and not on the RTL. Cause: the held-phase decode cleared the notch's flip-flops asynchronously,
   and on the gates the two bits change one after the other, through a held code. Fix: a held
   phase clears them at the next falling clock edge. A held code shorter than half a clock period
   now leaves the notch running, on both views.
35. **A counter in the controller broke its netlist script.** make flow with a two-bit count of
   NQ_L's falls: scripts/ctrl_netlist.py stopped at "vector declaration not supported: wire
   \falls[0]". Cause: the flow keeps a vector register's bits as escaped names, which the script
   does not read. Fix: the count is a chain of single flip-flops (fell_once, fell_twice), so each
   notch line is one flip-flop's output, as the script also checks.
36. **The model's open-loop gain was the follower's common mode.** Model bench at tt, slow and
   fast: A = H/(1 - H) of the held follower read 174.7 dB, -2.65e7 and 154.8 dB, against a loop
   gain at 10 Hz of 74 to 84 dB in the stability bench. 1 - H was resolved (the same to 15 digits
   over the lowest decade). Cause: in a follower both inputs follow OUT, so H/(1 - H) =
   (Ad + Acm/2)/(1 - Acm), and the held amplifier's common-mode gain Acm is 0.988 at tt: the
   figure was 83 times Ad, and negative where Acm passes 1 (slow). This replaces entry 27's
   reading of a right-half-plane pole. Fix: the follower deck breaks the loop with a voltage
   injected between OUT and IM, with OUT loaded by the network, and A0 is Re(1/T) over the lowest
   decade: 133.9 dB at tt, 134.3 at slow and 130.4 at fast, and A0 times the network's beta is
   within 0.01 dB of Tian's loop gain in the stability bench at 10 Hz and at 1 mHz.
37. **The held benches stopped in ngspice at slow and fast with the notch's controller.**
   Stability, ringing, noise and model benches (choppers held, the operating point from ngspice's
   transient with the clock stopped), with the flow's netlist of the controller that holds the
   notch's lines: "Transient op failed, timestep too small" at node inp, every node nan, in some
   cases at slow and fast. With the controller of the commit before the notch and fc_notch in
   place, the ringing deck ran all six cases at fast; with the new controller and fc_notch left out
   it stopped. Six changes to the controller, its flow and the steps of the transient (5, 3 and
   2 ns) each moved the stops to other cases, as entry 30 found. Two causes were then found in
   small decks cut from the run folders:
   - The operating point's transient did not ramp the supplies. A diode peak detector behind a
     100 ns differentiator on a 3 V source keeps 1.14 V after ngspice's optran with a 10 us ramp,
     exactly as with none, so "optran 0 0 0 2n 15u 1u" stepped every source from 0 V to its full
     value at the first time point, the controller's cells and flip-flops included. The ringing
     deck at fast, which stopped in every case within seconds at 5 ns steps, ran all six with the
     supplies and logic inputs rising through a 1 us RC (ideal controlled sources from one node,
     supply_on). Its first three cases also ran with the sources stepped but the controller's
     cells replaced by buffers of its held levels, so the cells' start from 0 V took part. The
     same deck with the kit's rppd replaced by ideal resistors still stopped.
   - With the supplies ramped, the stability case at slow, VDD - 0.2 V in phase A, still stopped,
     while a plain transient of the same deck with a 1 us supply ramp ran through. Solving with
     KLU instead of Sparse 1.3 let the operating point converge there (pm 86.7 deg); a larger
     pivot threshold for Sparse (pivrel 0.1) did not.
   Fix: the held benches' steady sources follow supply_on (benches/sources.inc), and the decks
   without a .noise analysis solve with KLU. With both, the stability, notch stability and
   ringing benches run every case at tt, slow and fast at steps of 5 ns again (signoff sim,
   fc_core extracted): phase margin 82.9 to 87.4 deg, the notch mode's 82.8 to 84.3 deg.
   ngspice has no noise analysis with KLU, and with Sparse at 5 ns the noise bench still stopped
   in phase B at tt (a slower supply_on ran it, but left VDD 0.7 % short at 15 us), so the noise
   bench and the model's follower keep Sparse at steps of at most 2 ns, where that case runs.
38. **The gain bench averaged its levels before they had settled.** Gain bench of three stepped
   runs a seed, nominal channel at slow: 39.9525, 40.0025 and 39.9156 at 0.2 V, VDD/2 and
   VDD - 0.2 V, against 39.9983, 40.0001 and 39.9998 from one run whose levels were each held 24 to
   44 us (signoff sim, fc_core extracted). At tt the first two mismatch seeds read 0.028 to 0.031
   high at 0.2 V and 0.022 to 0.023 low at VDD - 0.2 V against their own chop-period means
   extrapolated to the end of each level (a geometric series, which gives the long run's figures to
   0.0001 at tt and slow), so for those seeds the differences between the common modes were the
   bench's. Cause: each run held phase B until TM1 fell at 5.6 us, but PHA first rises at the next
   clock edge, 7.5 us, and the first level's two periods end at the last edge before the step, so
   they began 8 us after chopping started (12 us until the notch's landing cut the rails' first
   level from 26 to 21 us). That is 2.6 time constants at 0.2 V at slow (3.1 us there, 2.5 us at
   VDD - 0.2 V), with the chop start's move of OUT still decaying. The deck's comment had counted
   12.5 us from TM1's fall. Fix: one run that chops from the clock edge at 3.5 us and goes through
   VDD/2, 0.2 V and VDD - 0.2 V. Each level's two periods start 12 us after the chop start or the
   step at mid-supply and 20 us after each change at the rails. The gain then reads within 0.01 of
   the settled figure in the nominal runs at tt, slow and fast and for seeds 1 and 2 at tt (0.009
   low at 0.2 V at slow is the largest), and the one run takes about the CPU time of the three.
   Shorter levels were looked at in the long run's windows: 16 us at the rails and 8 us at
   mid-supply read up to 0.034 off at slow, so the levels were not cut further.
39. **The output stage oscillated in the notch mode's gaps between samples.** With NE high, the
   converter's 10 pF at OUTN and the notch running, OUT burst at 1.6 to 1.9 Vpp near 200 MHz
   through much of a half period: in the channel with phase A held and NQ_L toggling, from the
   first NQ_L edge to the run's end at tt and slow without mismatch, and in a chopping run at tt at
   one mismatch draw of five, where the chop-period means of OUTN then read -56 to -198 uV. The
   notch_gap bench (phase A held, an empty Cs joining OUT after the gap at 0.05 ns steps) read a
   ringing of 17.4 % at slow and 96 % at fast, 42.8 to 82.5 % over five draws at tt and 89.4 to
   97.7 % at fast (signoff sim, fc_core extracted; the nominal tt run stopped in the operating
   point, entry 40). Cause: the Miller capacitors return to the cascodes' sources, so the inner
   loop through OUT, a Miller cap, the cascode, GP or GN and the output pair integrates on the
   gate's capacitance and on OUT's. Broken at the output pair's drains (Tian), that loop had
   7.8 deg of phase margin with 10 pF at OUT and -3 deg with 1 fF at tt (6.9 and -3.4 deg at slow,
   9.2 and -3.1 deg at fast), and the running notch joins OUT to one Cs through three switches
   and, for a few ns at each NQ_L and NB_L edge, to none. The channel benches integrate with gear
   at up to 20 ns, which damps 200 MHz, and the notch's ringing bench loads OUT with OUTN's 10 pF,
   the tracking state. Tried and not kept: a direct Miller capacitor of 1 to 3 pF from OUT to GP
   and GN (it moved the main loop's crossover from 130 to 99 kHz), a series resistor with the
   Miller capacitors (less margin), an RC snubber at OUT (16.5 deg). Fix: a 4 pF cmim and 2 kOhm
   rppd from each output gate to its device's source rail, so each gate is resistive above 20 MHz
   and the inner loop keeps one integrator, on OUT: 72 to 82 deg with 10 to 30 pF at OUT and
   108 to 111 deg unloaded, at tt, slow and fast, with the main loop's margin unchanged (82 to
   84 deg, crossover 109 to 162 kHz). notch_gap then read 0.030 to 0.209 % at all 15 draws in
   the whole CI run of commit cbb94dc, and 0.099 to 0.237 % at 13 of them in that of commit
   4b720c5 (the other two stop in the operating point, entry 40); with trtol = 1 (entry 44), 0.100
   to 0.247 % at all 15 in that of commit f6aa70f.
40. **The held benches' operating point stopped in a few cases of every netlist.** With the fix of
   entry 39 in place, ngspice's optran ("timestep too small", every node nan) stopped in 1 to 3
   of about 36 nominal held runs at tt, slow and fast, and which case stopped moved with every
   change tried: the networks' values, the capacitor CST1 in fc_bias, optran's steps (3 ns did
   worse), its ramp argument (0, 0.3, 1, 2 and 3 us), itl4 = 40 (seven decks that stopped all
   still stopped) and supply_on's RC. Decks cut from the run folders, ended at chosen optran
   times, showed two places where it stopped. With supply_on's 1 us RC it stopped at VDD near
   1.5 to 1.7 V, where the enable, the reference's start-up and the level shifters flip slowly;
   there fc_bias's ST1, with only junctions on it, swung to -8.6 V at ENHB's fall (CST1, 54 fF,
   now holds it; with it ST1 stays above 0 V in the same power-up as a transient from 0 V). With a
   50 ns RC the supplies were up by 0.4 us, but the controller's flip-flops, whose reset RST_N and
   EN rose with VDL, came up in no defined state, and some flipped between 0.42 and 0.48 us in the
   optran with the clock stopped; it stopped at 0.47 to 0.5 us. A plain transient of the same
   deck ran through, its flip-flops held at 0. What was done, in order:
   - RST_N and EN released once the supplies are up (benches/sources.inc), with the 50 ns supply
     RC. An op-only replay of the 72 held operating points that CI runs, each case in its own
     ngspice, stopped in none (with the 1 us RC, 7 of 57), but the whole CI run of commit cbb94dc,
     whose decks step their cases by alterparam and reset in one ngspice, stopped at slow in the
     stability, ringing and noise benches.
   - The held benches take the controller's static outputs from kit buffers of those levels
     (fc_ctrl_lines with lines_notch = 0) in place of fc_ctrl's flip-flops, whose outputs do not
     change with the clock stopped. The CI run's decks of the five held benches, each with its
     loop of cases at tt, slow and fast, then stopped in none with their analyses replaced by op,
     but the whole CI run of commit 7088918 stopped at fast in the notch ringing bench, whose
     operating point is the transient's own.
   - After fc_notch's change of entry 42 the stability and ringing benches stopped at slow again.
     With a phase held the notch tracks and every switch to its four capacitors is open, so their
     nodes have only off-switch leakage. optran.inc sets rshunt = 1 TOhm: the stability, notch
     stability, ringing, notch ringing, noise and model benches then ran at tt, slow and fast
     (signoff sim, fc_core extracted) with their printed figures unchanged but for the ringing
     ratio's fourth digit (0.014205 to 0.014219 % at tt).
   - notch_gap, the one held bench that runs mismatch draws, kept stopping at one or more of its 15
     draws: 1 of 15 with 10 GOhm shunts at 5 ns optran steps, 7 of 15 with 10 GOhm or 1 TOhm at
     10 ns, 1 of 15 with 100 GOhm at 5 ns, tt draw 1 with 1 TOhm at 5 ns (the one draw run so),
     and 1 of 15 (tt draw 1) with 1 TOhm, its operating point taken in the tracking state and
     the lines started in the transient (signoff sim); the committed deck, the same circuit with
     the lines written under .if, stopped at slow draw 2 and fast draw 5 in the whole CI run of
     commit 4b720c5 instead. With trtol = 1 in optran.inc (entry 44) all 15 draws ran, in
     signoff sim and in the whole CI run of commit f6aa70f.
   The transient benches' input pins now carry 1 pF each (setup.inc), the pad, protection and
   board wiring of a bonded part, after a notch seed at tt stopped at a chop edge with INP's 40 fF
   of wire alone; that seed's stop was then traced to the latch of entry 42. The held benches leave
   the 1 pF out: with it their notch cases stopped at tt and slow.
41. **With VDL absent the notch's level shifters floated.** supply_novdl bench at fast, VDD up,
   VDL at 0 V, EN high or low, the clock and inputs from the bench's own 1.2 V cells: 6.42 uA
   from VDD and VDL together against the 1 uA of the powered-down row. Cause: fc_notch's
   shifters for NQ_L and NB_L had no hold in power-down. With VDL at 0 V both their NMOS are off
   (MN1's gate is the controller's output at 0 V, MN2's gate is VDL), so the cross-coupled weak
   PMOS pair floats toward mid supply and the VDD inverters and switch gates behind it conduct.
   NS_L's shifter was held low by XRS from ENHB. The sequencing run that read 0.018 to 0.029 uA
   with VDL absent was last made before fc_notch.
   Fix: XRQ and XRB, NMOS like XRS from P1 of each shifter to VSS gated by ENHB: 0.071 uA at
   fast, EN high and low (signoff sim, commit 4b720c5) (the magnitudes of VDD's and VDL's mean currents added; VDD's own mean is
   slightly negative there, leakage into it).
42. **ngspice stopped in notch runs as the latch "primed" flipped on a slow edge.** Notch bench
   at tt, mismatch seeds 1 (the whole CI run of commit cbb94dc) and 13 and 14 (that of commit
   7088918): "timestep too small" at 14.5065 to 14.5067 us, node inp, with the phases static
   (phase B) and NB_L's first rise after the release under way. A run of seed 13 writing fc_notch's
   nodes showed b1, NB_L's level-shifted phase, rising slowly through its weak load (1.67 to
   1.72 V over the last 0.2 ns) while the latch it sets was flipping: trk falling from 2.02 to
   1.65 V and primed rising from 0.06 to 0.23 V. Cause: the regenerative latch took the slow ramp
   itself as its set input. Fix: XBR restores b1 from b1b, and the latch takes that sharp edge
   (b1r); b1 still drives the bank switches, whose slow rise is the non-overlap.
43. **ngspice's stops in the transient benches move with each change of the netlist.** Whole CI
   runs on clean clones: commit cbb94dc stopped in notch seed 1 at tt (14.5066 us); commit
   7088918, with 1 pF at the input pins, in notch seeds 13 and 14 at tt (the latch of entry 42)
   and in the notch ringing bench's operating point at fast; commit 4b720c5, with the latch's
   restored edge, in the function and supply benches at tt, both at 13.5065 us, 6.5 ns after a
   falling clock edge with the chop static, and in the start-up bench at slow 20 ns in (node
   ne), all "timestep too small" and all in benches that passed in the run before. The notch's
   60 seeds at tt, slow and fast all ran at 4b720c5 (signoff sim), and so did the held benches
   but two of notch_gap's draws (entry 40). Put back to b1 for the latch, the function deck at tt
   of that run ran through. Each change tried moved stops to other runs rather than removing
   them, as entries 30 and 37 found; entry 44 traced the stops at 13.5065 us and removed them.
44. **ngspice stopped where one long step crossed a fast edge.** The stops of entry 43 at
   13.5065 us (function and supply at tt) are not chaotic: a run of the function deck at tt
   that writes every node showed fc_ls's restorer chain (sa1, ra0, ra1) switching 6.5 ns after
   the clock edge in steps of 0.5 to 1 ns, ra0 falling by 1 V in one step, and the run stopping
   at the next step; the same deck with the clock shifted by 1.4 to 33 ps stopped there in 23 of
   24 runs. Cause, as far as traced (Newton's iterates were not seen): ngspice's default
   truncation-error tolerance (trtol = 7) lets a step cross such an edge whole, the kit's PSP
   model has no limiting ($limit appears nowhere in its Verilog-A), and ngspice
   evaluates OSDI devices at the last Newton iterate, on a retried step too (read in ngspice's
   source, dctran.c and osdiload.c, of a public repository, not in version 45's own), so every
   shorter retry starts from the same bad point and the step falls to 6e-21 s. Fix: trtol = 1
   in the transient set-up (benches/setup.inc) and in the held benches' operating point
   (benches/optran.inc). The 24 shifted runs then all ran (16 us each), the function and supply
   benches at tt and the start-up bench at slow ran through (signoff sim), notch_gap ran all
   15 draws at tt, slow and fast, and the whole CI run of commit f6aa70f stopped in no run and
   met every row and planted fault. The benches that co-simulate the controller through
   d_cosim already ran at trtol = 1, as ngspice lowers it for XSPICE devices ("Reducing trtol
   to 1 for xspice 'A' devices" in their logs of the run of commit 4b720c5): their figures
   (offset, gain, wake, the notch's) are those of that run to every printed digit. The sequencing bench at slow,
   with trtol = 1, still stopped 8.5 ns after the clock edge at 0.5 us in three of its cases:
   RST_N and TM1 rose over the first 1 us and crossed their thresholds at that edge. They now
   rise 0.9 us in, between clock edges, and every case ran at slow and fast (doc/sweeps.md).
45. **The residual offset missed its row at the ends of the common-mode range.** The offset row
   names no common mode and the bridge's spans 0.2 V to VDD - 0.2 V, but the offset benches read
   it at VDD/2 alone, and the gain bench, which runs at the ends, kept only the slope. Read as the
   intercept of settled 5 and 25 mV levels at the pins (bench offset_cm, signoff sim, nominal,
   fc_core extracted) it was -40.1 and +28.4 uV at 0.2 V and VDD - 0.2 V at tt, -35.7 and
   +22.0 uV at slow, -56.9 and +42.3 uV at fast. Cause: the modulator's CMOS gates balance the
   NMOS and PMOS channel charge at VDD/2 alone; toward either end one device of each gate carries
   the charge, and what each chop edge leaves at the pins comes back as offset through their
   unequal source resistances, 2.5 kOhm at INP and about 17 kOhm at IM. Hand runs at tt,
   nominal, with 50 us levels from the gain bench's run folder: INP's source at 17.1 kOhm took
   the offset at 0.2 V from -40.1 to -26.3 uV, and the difference between the ends scaled with
   the switches' width (68.5 uV at Wn = 1 um, 31.8 at 0.5 um, 22.1 at 0.3 um). A second part, at
   the low end, is unchopped: as the NMOS pair turns off, the fold's output and mirror branches
   part (GN - GNM -89 mV at 0.2 V against +9.6 mV at VDD/2) and the NMOS cascodes' drain
   conductance moves CN against CNM; the held phase's static term was -13.7 uV at 0.2 V.
   Attempts, hand runs at tt: half-size dummy switches on the gate side (-40.6 uV) and on the
   pin side (-28.3 uV); the switches at half width (-24.6 uV); with the fix below, fc_fold's
   PMOS cascodes at L = 4 um, which moved both ends by about -10 uV (-16.9 and +6.3 uV, and at
   fast -26.5 and +17.1 uV), so they stay at 2 um. Fix: the modulator's switches at the kit's
   least width, 0.3 um NMOS and 0.6 um PMOS (Ron 9.3 kOhm at VDD/2 at tt, above the plan's 2 to
   5 kOhm: the noise bench reads 21.96 against 16.6 nV/rtHz at tt, the model's floor 26.3
   against 21.7 nV/rtHz), and fc_fold's NMOS cascodes at L = 4 um, which halve the held term
   (-7.2 uV). signoff sim of offset_cm at fast over the 20 seeds then read -34.6 to +6.4 uV at
   0.2 V and +20.5 to +38.7 uV at VDD - 0.2 V. The whole CI run of commit db898cc met both
   offset rows at every seed but not offset_cm_settled at slow: with mismatch the loop's time
   constant there reached 3.4 us, and with levels of 55 and 50 us the intercepts of the last four
   periods spread by up to 0.46 uV. The levels are now 63 and 55 us; the whole run's figures are
   in the README.
