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
   a level-shifter node), at random times, also during power-up. Cause: not found; a 0.1 fF shunt
   capacitance on every node (cshunt) let three failing slow seeds run through when rerun by hand,
   and is in the configuration, but the whole run above already had it and still lost seeds.
   Still open: listed under the rows it leaves unmeasured.
9. **Start-up bench stopped at its first time point.** startup bench, tt, powering up from 0 with
   VDL steady at 1.2 V while VDD started at 0. Fix: VDL ramps with VDD over the first 1 us.
   Its next run stopped in benches/chopavg.py: EN now also rises at power-up with the logic
   supply, and the pulse case asked for exactly one rise. Fix: the pulse case is timed from EN's
   rise after its single fall (test_startup_pulse_timed_from_the_rise_after_the_pulse).
