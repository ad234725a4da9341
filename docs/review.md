# fatchop: the project's review table

One row for each finding of the fatchop design review (R1 to R14), and for each case of the
second review of the plan (S1, S2): the test or run that shows it handled, and what it gave.
"Schematic" figures come from the channel's schematic netlists (no block is drawn yet). A row
that says "not run yet" comes with later work and has its part on the pending list.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | switch charge into unequal source impedances | bench offset_eq (the offset run with the bridge's INP leg raised to IM's source resistance, (RG + 2.5k) in parallel with RF = 17.0 kOhm) beside bench offset; project row offset_equal_source | nominal (no mismatch), tt, schematic, signoff sim: offset 0.65 uV, offset_eq -0.60 uV, so the switch-charge term is 1.25 uV; row offset_equal_source met at tt, slow and fast not run yet (pending) |
| R2 | dead time starves the current-mode demodulators | fc_ls gives the demodulators their own phases inside the modulator's dead time; bench function prints fold_step_mv, the folding nodes' (DN1 DN2 DP1 DP2) largest excursion at a chop edge; project row fold_step (at most 150 mV) | missed: 288 mV at tt, 246 mV at slow and 335 mV at fast (function bench, `signoff sim`, schematic); pending (row fold_step). The demodulators' own timing (ls_timing): gap 1.6 ns tt, 2.38 ns slow (pending), 1.2 ns fast; swap 17 ns after the modulator's turn-off and 15 ns before its turn-on at every corner |
| R3 | class-AB bias had no source | fc_bias makes VABN and VABP once; bench supply prints iq_out_ua, the output pair's quiescent current | 61.4 uA at tt and 92.5 uA at fast (supply bench, signoff sim, schematic: the NMOS output device's drain current over the last held microsecond) |
| R4 | power-down path through the floating class-AB devices | the floating devices' gates go to their rails in power-down (fc_bias); bench supply prints igpgn_off_na (current through both floating devices, EN low, after 50 us) and idd_off_ua (row idd_off at fast, 85 C) | igpgn_off_na 0.0002 nA at tt and 0.037 nA at fast; idd_off_ua 0.074 uA at fast (row idd_off met) and 0.003 uA at tt (supply bench, signoff sim, schematic) |
| R5 | enable undefined without the logic supply | fc_ls's enable is a ratioed stage with no latch: ENH is high only while EN_L is driven high, so VDL at 0 (EN_L at 0) gives ENH low, and a VDD-side pull-down (gate ENHB) then holds the level shifter in phase B; it draws nothing while disabled | by construction only: not simulated yet. The sequencing benches (VDD first with VDL at 0, VDL removed while enabled) are not built (pending part: sequencing) |
| R6 | skewed process never run | fc_ls's timing deck (the one committed as benches/ls_timing.sp) run by hand at sf (-40 C, 3.6 V, VDL 1.08 V) and fs (85 C, 3.0 V, VDL 1.32 V), schematic | the level shifter flips at both: modulator dead time 24.1 ns (sf) and 45.8 ns (fs, over the 40 ns target), demodulator gap 0.9 ns and 2.8 ns (fs over the 2 ns target); crossings are not rows yet. The channel's crossing runs are not run yet (pending part: crossings) |
| R7 | phase margin taken with the output at a rail | bench stability: VD = +10, +10, -10 mV at the three common modes; it prints vout at each point | vout 0.537, 1.989 and 2.761 V in phase A, in a bring-up run at tt in which fc_ls was a behavioural stand-in (not a product netlist: ideal, smoothed phase and enable sources), schematic otherwise. With fc_ls as transistors ngspice finds no DC operating point for the channel, so the AC benches (stability, noise) do not run; pending |
| R8 | benches could not reach their points | the top's OUTF pin; bench stability prints lg10_db, the loop gain at 10 Hz through the probe; project row loop_broken (over 60 dB) | 68.8 to 80.8 dB in a bring-up run at tt in which fc_ls was a behavioural stand-in (not a product netlist: ideal, smoothed phase and enable sources), schematic otherwise; not run with fc_ls as transistors (no operating point); pending |
| R9 | noise row against the channel's noise | RG = 15 kOhm; row noise on fc_amp as a follower (bench noise) | 17.8 nV/rtHz in both held phases in a bring-up run at tt in which fc_ls was a behavioural stand-in (not a product netlist: ideal, smoothed phase and enable sources), schematic otherwise (the stand-in makes no noise; the held switches' gates are static); not run with fc_ls as transistors (no operating point); pending. The channel's in-band floor comes from the model, not built yet (pending part: model) |
| R10 | RF's distributed capacitance in the loop | RF is 39 series rppd units (fc_fb), so its distributed pole is simulated; row phase_margin | phase margin 84.3 to 87.6 deg in a bring-up run at tt in which fc_ls was a behavioural stand-in (not a product netlist: ideal, smoothed phase and enable sources), schematic otherwise; not run with fc_ls as transistors (no operating point); pending |
| R11 | start-up shown only for a fast ramp | bench startup prints t_ref_us for the 10 us ramp, the 2 ms ramp and the 1 us enable pulse, each judged by row startup; the final current comes from a separate run checked as conducting | t_ref_us 0 (10 us ramp), 0 (2 ms ramp: the reference follows the supply and is within 10 % of final before the ramp ends) and 0.67 us (1 us enable pulse) at tt, final current 5.05 uA (startup bench, signoff sim, schematic); slow and fast not run yet (pending). The three values are judged, and a reference run that is not conducting fails (test_startup_stuck_reference_fails) |
| R12 | CI time | the plan's held-phase operating point is not found reliably by ngspice for the whole channel (design failure notes, entry 2), so each transient bench powers up held in phase B with its input applied and chops from 10 us; one run of each bench at tt timed in the README | offset run 149 s (nominal) to 184 s (a seed, machine shared) and function run 286 s at tt on one thread (README, Bench timings): over the 45 s ceiling; a gain seed simulates 156 us, about 12 minutes. Not met: the whole channel with the kit's standard cells runs at about 5 s per simulated microsecond |
| R13 | ripple estimate 2 pi too small | stretch row ripple prints offset.ripple_mvpp | printed: 8.9 to 193 mVpp over the 20 seeds at tt (whole run on a clean clone, stopped unfinished, schematic); the stretch row gates nothing |
| R14 | offset divided by the wrong gain | bench offset divides by Gb (printed as gb = 33.93, from the top's .params); the tester's known-offset test comes with the logic's tester, not built yet (pending part: logic) | gb = 33.9286 printed by every offset run; the division is tested by test_offset_known_mean_and_ripple |
| S1 | start-up and wake rows pass a channel that never starts | benches/chopavg.py takes the wake's final value from a separate run whose reference current is checked as conducting, and times the last entry into the band (never entering: inf, which fails the row); the start-up's final current likewise; tests test_wake_of_a_channel_that_never_starts_is_not_a_pass, test_wake_final_run_not_conducting_fails, test_startup_stuck_reference_fails | the three tests pass (make test) |
| S2 | the phase-margin row cannot see the Miller loop through the cascodes | bench ringing: a 5 uA current step into OUT with the choppers held, phases A and B at the three common modes, steps at most 0.4 ns; benches/chopavg.py prints ring_pct (late residual ringing in percent of early); project row ringing | ring_pct 0.025 to 0.077 % over the six points at tt (signoff sim, schematic): no ringing that persists; row ringing (at most 10 %) met at tt, slow and fast not run yet (pending) |
