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

No whole `signoff run` has finished yet: one takes longer than an hour on this machine (see
Bench timings). The figures below are each from the run named beside it, all on the schematic
netlists (no block is drawn yet), at the typical corner unless said otherwise.

| row | limit | figure | run |
|---|---|---|---|
| function_tt, out_err_mv | -6 to 6 mV | 0.010 mV (gain at the pins 40.001) | `signoff sim ... function --corner tt`, schematic |
| function, out_err_mv | -6 to 6 mV | 0.010 mV at tt, -0.072 mV at slow (gain 39.992), -0.002 mV at fast (gain 40.000) | `signoff sim ... function` at slow and fast |
| chopping, chop_periods | at least 10 | 10 at every corner | same runs |
| offset, vos_uv | -50 to 50 uV, core extracted | -28.8 to +26.1 uV over the 20 seeds at tt; -29.7 to +15.1 uV over the 13 slow seeds that ran (7 stopped in ngspice with "timestep too small") | whole run on a clean clone, stopped unfinished, schematic; pending: the core is not drawn |
| offset_equal_source (R1), vos_uv | -50 to 50 uV | -0.60 uV beside 0.65 uV for the offset bench, nominal at tt | `signoff sim ... offset_eq` and `offset --samples 0`, tt |
| ripple (stretch), ripple_mvpp | at most 50 mV | 8.9 to 193 mV over the 20 seeds at tt | whole run above |
| startup, t_ref_us | at most 40 us | 0, 0 and 0.67 us at tt (10 us ramp, 2 ms ramp, enable pulse) | `signoff sim ... startup --corner tt` |
| wake, t_wake_us | at most 40 us | 13.5 us at tt (final signal 339.4 mV) | `signoff sim ... wake --corner tt` |
| idd_on, idd_on_ua | at most 400 uA at tt | 239 uA at tt (330 uA at fast) | `signoff sim ... supply` at tt and fast |
| idd_off, idd_off_ua | at most 1 uA at fast | 0.074 uA at fast | same |
| output pair current (R3), iq_out_ua | | 61.4 uA at tt, 92.5 uA at fast | same |
| fold_step (R2), fold_step_mv | at most 150 mV | 288 mV at tt, 246 mV at slow, 335 mV at fast | function runs above; pending |
| ringing (second review, case 2), ring_pct | at most 10 % | 0.025 to 0.077 % at tt | `signoff sim ... ringing --corner tt`; slow and fast pending |
| modulator_dead_time, mod_dead_ns | 10 to 40 ns | 34.0 ns at tt, 34.3 at slow, 32.7 at fast | `signoff sim ... ls_timing` at each corner |
| demodulator_gap, dem_gap_ns | 0.5 to 2 ns | 1.6 ns at tt, 2.38 at slow (pending), 1.2 at fast | same |
| phase_complements, pair_err_v | at most 0.1 V | under 1 uV at every corner | same |

Every other row stands in `signoff/pending` or waits for the whole run.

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

One run of each bench at tt on one thread (ngspice, `set num_threads=1`), wall time, measured
on this machine while other runs shared its 8 cores:

| bench | time | note |
|---|---|---|
| function | 286 s | 64 us of the whole channel |
| offset | 184 s per seed | over the plan's 45 s ceiling (design review R12): 34 us of transient from power-up at about 5 s per microsecond |
| ls_timing | 69 s | fc_ls alone, 12 us at steps of at most 0.5 ns |
| offset (nominal, `--samples 0`) | 149 s | |
| offset_eq | 147 s | |
| wake | 474 s | 115 us in two runs |
| supply | about 220 s | 86 us in two runs |

The other benches (gain, startup, stability, noise, ringing) have not been timed on their own:
stability and noise do not run (no DC operating point); startup and ringing ran while other runs
shared the machine. The gain bench simulates 156 us, about 12 minutes a seed, far over the plan's
150 s ceiling: the whole channel with the kit's standard cells runs at about 5 s per simulated
microsecond.

## Documents

- docs/review.md: one row for each finding of the design review, with the test or run that
  shows it handled and its result.
- docs/failures.md: each design failure met, with its cause and fix.
