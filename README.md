# fatchop

fatchop is a chopper-stabilized readout channel for a resistive pressure-sensor bridge, as
product IP on IHP SG13G2: one op-amp in a non-inverting gain of 40 whose network returns to
the bridge's INN, chopped at 250 kHz at the folded cascode's low-impedance nodes, sg13_hv MOS
on 3.0 to 3.6 V from -40 to 85 C, with a 1.2 V logic supply for its chop control. Its main
figure is a residual input offset of at most 50 uV with no trim, ready 40 us after power-down
release.

```
 bridge (off the IP)                  fc_amp (the op-amp with its bias, choppers and control)
 VCM+VD/2 -2.5k- INP -> IP  +--------+ DN1 DN2 +---------+ GP +--------+
                            | fc_core|-------->| fc_fold |--->| fc_out |--> OUT -+- 10 pF
                 FB ----->  | mod +  | DP1 DP2 | demod x2|--->| classAB|         |
                       IM   | pairs  |-------->| cascodes| GN | Miller |         |
                            +--------+         +---------+    +--------+         |
 VCM-VD/2 -2.5k- INN --- RG --- FB ---------- RF ---------------------------- OUTF  fc_fb
 CLK EN RST_N TM1 TM0 -> fc_ctrl (VDL) -PH_L EN_L-> fc_ls (VDD) -> PHA PHAB PHB PHBB (modulator)
                                                                 DA DAB DB DBB (demodulators)
                                                                 ENH ENHB
 fc_bias (VDD): self-biased reference, start-up, low-voltage cascode and class-AB bias
```

| file | block |
|---|---|
| analog/fc_bias.spice | self-biased beta-multiplier reference with level-sensing start-up, low-voltage cascode and class-AB bias |
| analog/fc_core.spice | input modulator (four CMOS switches) and complementary input pairs |
| analog/fc_fold.spice | folded cascode with a demodulator between the active load and the cascodes on each summing branch |
| analog/fc_out.spice | floating class-AB output stage, Miller caps to the cascode sources CP and CN |
| analog/fc_fb.spice | RG and RF = 39 RG from one rppd unit (RF lines typed out by scripts/fc_fb_rf_units.py) |
| analog/fc_ls.spice | level shifters 1.2 V to VDD, non-overlapping modulator and demodulator phases, enable with VDL detection |
| analog/fc_ctrl.spice | chop control: divide-by-2, test-mode hold, reset; sg13g2 standard cells |
| analog/fc_amp.spice, analog/fatchop.spice | wiring only: the op-amp, and the channel with its network and design values (Gb) |
| benches/*.sp | plain ngspice decks, one per bench; benches/chopavg.py takes the chop-period averages |

## Results

From the last whole `signoff run signoff/fatchop.toml` (commit ec2cd32, on a clean clone,
2026-12-25, 70 minutes on 8 cores; verdict SIGNOFF OPEN). Every figure is **schematic**: all
blocks are simulated from their SPICE netlists, and no block is drawn yet. The range is over the
corners tt, slow and fast (and the mismatch seeds where the row has them).

| row | limit | figure (schematic) | state |
|---|---|---|---|
| function_tt, out_err_mv | -6 to 6 mV | 0.010 mV at tt (gain at the pins 40.001) | met |
| function, out_err_mv | -6 to 6 mV | -0.072 to 0.010 mV | met |
| chopping, chop_periods | at least 10 | 10 at every corner | met |
| offset, vos_uv | -50 to 50 uV, core extracted | tt -28.8 to +26.1 uV, fast -27.5 to +14.1 uV (20 seeds each); slow -52.3 to +30.2 uV over 13 seeds, 7 stopped in ngspice | missed at slow; pending |
| gain, gain | 39.6 to 40.4 | 39.82 to 40.03 over the runs that ended; 8 of 30 stopped in ngspice (1 at tt, 7 at slow) | pending |
| wake, t_wake_us | at most 40 us | 9.5 to 13.5 us | met |
| noise, vn_1mhz_nv | at most 30 nV/rtHz, core extracted | 16.8 to 17.9 nV/rtHz (held phases, .noise) | met on the schematic |
| phase_margin, pm_deg | at least 60 deg | 83.6 to 87.7 deg | met |
| idd_on, idd_on_ua | at most 400 uA at tt | 239 uA | met |
| idd_off, idd_off_ua | at most 1 uA at fast | 0.074 uA | met |
| startup, t_ref_us | at most 40 us | 0, 0 and 0.67 us at tt, 0, 0 and 0.62 us at fast (10 us ramp, 2 ms ramp, enable pulse); at slow the 2 ms ramp run stopped in ngspice | pending |
| model, logic and flow rows | | not built yet | pending |
| offset_equal_source (R1), vos_uv | -50 to 50 uV | -1.17 to -0.60 uV (nominal) | met |
| fold_step (R2), fold_step_mv | at most 150 mV | 246 to 335 mV | missed; pending |
| loop_broken (R8), lg10_db | at least 60 dB | 53.7 to 80.8 dB (53.7 at fast, 0.2 V common mode) | missed at fast; pending |
| modulator_dead_time, mod_dead_ns | 10 to 40 ns | 32.6 to 34.3 ns | met |
| demodulator_gap, dem_gap_ns | 0.5 to 2 ns | 1.15 to 2.38 ns (2.38 at slow) | missed at slow; pending |
| demodulator_inside, demodulator_before_make | at least 0 ns | 16.7 to 17.6 ns, 14.3 to 15.1 ns | met |
| phase_complements, pair_err_v | at most 0.1 V | under 1 uV | met |
| ringing (inner Miller loop), ring_pct | at most 10 % | 0.020 to 0.121 % | met |
| ripple (stretch), ripple_mvpp | at most 50 mV | 8.9 to 193 mVpp at tt | printed, gates nothing |

Also printed: the output pair's quiescent current iq_out_ua 61.4 uA at tt and 92.5 uA at fast
(design review R3), and the current through the floating class-AB devices in power-down
igpgn_off_na 0.0002 nA at tt and 0.037 nA at fast (R4), by the supply bench in the same run.
What is open, and why, is in `signoff/pending`, which `make test` prints.

## Sign-off

The project needs `signoff` (installed on the build machine; `signoff help`), ngspice 45 with
the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run
signoff/fatchop.toml` runs every bench at the corners of the locked limits and judges each
row; its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
that all that failed stands in `signoff/pending`, each with its reason.

    make demo    # the channel at typical: function, offset, supply and wake, printed
    make test    # the short tests of benches/chopavg.py, the whole sign-off, then signoff/pending

`.ci/run` installs what the project imports and runs `make test`.

## Bench timings

Wall time of one run of each bench in the whole run above, on one thread each while up to eight
runs shared the machine's 8 cores (read from the run folders' file times):

| bench | tt | slow | fast | note |
|---|---|---|---|---|
| offset (a seed) | 121 to 159 s | 114 to 142 s | 102 to 132 s | 34 us from power-up; over the plan's 45 s ceiling (design review R12) |
| gain (a seed) | 529 to 572 s | 572 to 600 s | 444 to 513 s | six runs of 26 us, seeds that ran through; over the plan's 150 s ceiling (R12) |
| function | 248 s | 290 s | 239 s | 64 us |
| offset_eq | 156 s | 166 s | 134 s | |
| wake | 380 s | 423 s | 389 s | 115 us in two runs |
| supply | 197 s | | 184 s | 86 us in two runs |
| startup | 193 s | 169 s (stopped) | 183 s | four runs, the clock stopped |
| stability | 345 s | 372 s | 336 s | twelve AC runs, each from a 15 us transient operating point |
| noise | 71 s | 80 s | 72 s | |
| ringing | 728 s | 783 s | 724 s | six 13 us runs at steps of at most 0.4 ns |
| ls_timing | 43 s | 49 s | 40 s | fc_ls alone |

The whole channel with the kit's standard cells runs at about 3 to 5 s per simulated microsecond,
so a whole run takes over an hour on 8 cores, against the 30 minutes that CI aims at.

## Documents

- docs/review.md: one row for each finding of the design review, with the test or run that
  shows it handled and its result.
- docs/failures.md: each design failure met, with its cause and fix.
