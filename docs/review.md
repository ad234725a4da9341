# fatchop: the project's review table

One row for each finding of the fatchop design review (R1 to R14), and for each case of the
second review of the plan (S1, S2): the test or run that shows it handled, and what it gave.
"Schematic" figures come from the channel's schematic netlists (no block is drawn yet). A row
that says "not run yet" comes with later work and has its part on the pending list.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | switch charge into unequal source impedances | bench offset_eq (the offset run with the bridge's INP leg raised to IM's source resistance, (RG + 2.5k) in parallel with RF = 17.0 kOhm) beside bench offset; project row offset_equal_source | offset_eq -0.60 uV at tt, -1.17 uV at slow, -1.03 uV at fast, nominal (whole signoff run of commit ec2cd32, schematic); beside it the offset bench at tt nominal gave 0.65 uV (signoff sim offset --samples 0, run before the start-up detector change of fc_bias, which leaves the enabled circuit as it was), so the switch-charge term is about 1.25 uV at tt; row offset_equal_source met at every corner |
| R2 | dead time starves the current-mode demodulators | fc_ls gives the demodulators their own phases inside the modulator's dead time; bench function prints fold_step_mv, the folding nodes' (DN1 DN2 DP1 DP2) largest excursion at a chop edge; project row fold_step (at most 150 mV) | missed: 288 mV at tt, 246 mV at slow and 335 mV at fast (whole signoff run of commit ec2cd32, schematic); pending (row fold_step). The demodulators' own timing (ls_timing, same run): gap 1.6 ns at tt, 2.38 ns at slow (pending, row demodulator_gap), 1.2 ns at fast; the swap comes 16.7 to 17.6 ns after the modulator's turn-off and 14.3 to 15.1 ns before its turn-on |
| R3 | class-AB bias had no source | fc_bias makes VABN and VABP once; bench supply prints iq_out_ua, the output pair's quiescent current | 61.4 uA at tt and 92.5 uA at fast (supply bench, whole signoff run of commit ec2cd32, schematic: the NMOS output device's drain current over the last held microsecond) |
| R4 | power-down path through the floating class-AB devices | the floating devices' gates go to their rails in power-down (fc_bias); bench supply prints igpgn_off_na (current through both floating devices, EN low, after 50 us) and idd_off_ua (row idd_off at fast, 85 C) | igpgn_off_na 0.0002 nA at tt and 0.037 nA at fast; idd_off_ua 0.074 uA at fast (row idd_off met) and 0.003 uA at tt (supply bench, whole signoff run of commit ec2cd32, schematic) |
| R5 | enable undefined without the logic supply | fc_ls's enable is a ratioed stage with no latch: ENH is high only while EN_L is driven high, so VDL at 0 (EN_L at 0) gives ENH low, and a VDD-side pull-down (gate ENHB) then holds the level shifter in phase B; it draws nothing while disabled | by construction only: not simulated yet. The sequencing benches (VDD first with VDL at 0, VDL removed while enabled) are not built (pending part: sequencing) |
| R6 | skewed process never run | fc_ls's timing deck (the one committed as benches/ls_timing.sp) run by hand at sf (-40 C, 3.6 V, VDL 1.08 V) and fs (85 C, 3.0 V, VDL 1.32 V), schematic | the level shifter flips at both: modulator dead time 24.1 ns (sf) and 45.8 ns (fs, over the 40 ns target), demodulator gap 0.9 ns and 2.8 ns (fs over the 2 ns target); crossings are not rows yet. The channel's crossing runs are not run yet (pending part: crossings) |
| R7 | phase margin taken with the output at a rail | bench stability: VD = +10, +10, -10 mV at the three common modes; it prints vout at each point | vout 0.537, 1.989 and 2.760 V at tt, 0.543, 1.843 and 2.454 V at slow (VDD 3.0 V), 0.512, 2.135 and 3.066 V at fast (VDD 3.6 V), the same in both phases: OUT is at least 0.5 V from each rail at every point (whole signoff run of commit ec2cd32, schematic); the operating point comes from a transient (benches/optran.inc, design failure notes, entry 10) |
| R8 | benches could not reach their points | the top's OUTF pin; bench stability prints lg10_db, the loop gain at 10 Hz through the probe; project row loop_broken (over 60 dB) | 68.8 to 80.8 dB at tt, 69.7 to 79.8 dB at slow, 53.7 to 73.8 dB at fast (whole signoff run of commit ec2cd32, schematic): the probe breaks the loop at every point, but the loop gain at 10 Hz is under 60 dB at fast at the 0.2 V common mode (53.7 dB), so row loop_broken is missed there; pending |
| R9 | noise row against the channel's noise | RG = 15 kOhm; row noise on fc_amp as a follower (bench noise) | 16.8 to 17.9 nV/rtHz in both held phases at every corner (whole signoff run of commit ec2cd32, schematic; the row is judged on the core extracted once it is drawn: pending part drawn_core). That each held switch's noise contribution is positive (kit notes) is not checked yet. The channel's in-band floor comes from the model, not built yet (pending part: model) |
| R10 | RF's distributed capacitance in the loop | RF is 39 series rppd units (fc_fb), so its distributed pole is simulated; row phase_margin | phase margin 83.6 to 87.7 deg over the corners, phases and common modes (stability bench, whole signoff run of commit ec2cd32, schematic); row phase_margin met |
| R11 | start-up shown only for a fast ramp | bench startup prints t_ref_us for the 10 us ramp, the 2 ms ramp and the 1 us enable pulse, each judged by row startup; the final current comes from a separate run checked as conducting | t_ref_us 0 (10 us ramp), 0 (2 ms ramp: the reference follows the supply and is within 10 % of final before the ramp ends) and 0.67 us (1 us enable pulse) at tt, 0, 0 and 0.62 us at fast, final current 5.05 and 6.12 uA (whole signoff run of commit ec2cd32, schematic); at slow the 2 ms ramp run stopped in ngspice with "timestep too small" (pending). A reference run that is not conducting fails (test_startup_stuck_reference_fails) |
| R12 | CI time | the plan's held-phase operating point is not found reliably by ngspice for the whole channel (design failure notes, entry 2), so each transient bench powers up held in phase B with its input applied and chops from 10 us; one run of each bench at tt timed in the README | not met: an offset run takes 102 to 159 s and a gain seed 444 to 600 s on one thread (whole signoff run of commit ec2cd32, schematic; README, Bench timings), against ceilings of 45 s and 150 s; the whole run takes 70 minutes on 8 cores. The whole channel with the kit's standard cells runs at about 3 to 5 s per simulated microsecond |
| R13 | ripple estimate 2 pi too small | stretch row ripple prints offset.ripple_mvpp | printed: 8.9 to 193 mVpp over the 20 seeds at tt (whole signoff run of commit ec2cd32, schematic); the stretch row gates nothing |
| R14 | offset divided by the wrong gain | bench offset divides by Gb (printed as gb = 33.93, from the top's .params); the tester's known-offset test comes with the logic's tester, not built yet (pending part: logic) | gb = 33.9286 printed by every offset run; the division is tested by test_offset_known_mean_and_ripple |
| S1 | start-up and wake rows pass a channel that never starts | benches/chopavg.py takes the wake's final value from a separate run whose reference current is checked as conducting, and times the last entry into the band (never entering: inf, which fails the row); the start-up's final current likewise; tests test_wake_of_a_channel_that_never_starts_is_not_a_pass, test_wake_final_run_not_conducting_fails, test_startup_stuck_reference_fails | the three tests pass (make test) |
| S2 | the phase-margin row cannot see the Miller loop through the cascodes | bench ringing: a 5 uA current step into OUT with the choppers held, phases A and B at the three common modes, steps at most 0.4 ns; benches/chopavg.py prints ring_pct (late residual ringing in percent of early); project row ringing | ring_pct 0.020 to 0.121 % over the six points at each corner (whole signoff run of commit ec2cd32, schematic): no ringing that persists; row ringing (at most 10 %) met at every corner |
