# fatchop

fatchop is a chopper-stabilized readout channel for a resistive pressure-sensor bridge, as
product IP on IHP SG13G2. One op-amp runs in a non-inverting gain of 40 whose network returns to
the bridge's INN. It is chopped at 250 kHz at the folded cascode's low-impedance nodes: the
modulator sits at the input pairs, the demodulators sit between the active loads and the
cascodes, and the Miller capacitors, which return to the cascode sources, filter the chopped
offset. The analog blocks are sg13_hv MOS with the kit's rppd and cmim on 3.0 to 3.6 V from -40
to 85 C. The chop controller runs from a 1.2 V logic supply in sg13g2 standard cells. The main
figure is a residual input offset of at most 50 uV with no trim, with the channel ready 40 us
after power-down release.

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

The gain at the pins is 1 + RF/RG = 40, set by one rppd unit, so V(OUT) - V(INN) =
40 (V(INP) - V(INN) + Vos). The bridge's own 2.5 kOhm legs divide the signal on the way in, so
the gain from a 5 kOhm bridge's open-circuit VD to OUT is Gb = 1/2 + 39 RG/(RG + 2.5k) = 33.93
for RG = 15 kOhm.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V analog supply and ground |
| VDL | supply | 1.2 V +-10 % logic supply of the chop controller |
| INP, INN | input | bridge outputs; INP is the op-amp's non-inverting input, INN the bottom of the gain network |
| OUT | output | channel output, drives the 10 pF ADC input |
| OUTF | input | top of the gain network, tied to OUT |
| CLK | input | 500 kHz clock at VDL levels, divided by two for the 250 kHz chop |
| RST_N | input | reset, active low |
| EN | input | enable; low is power-down |
| TM1, TM0 | input | test mode: 00 and 11 chop, 01 holds phase A, 10 holds phase B |

## Blocks

| leaf | file | ports (in order) | what it is |
|---|---|---|---|
| fc_bias | analog/fc_bias.spice | VDD VSS ENH ENHB VBN VBP VCN VCP VABN VABP | rppd beta multiplier (5 uA) with a level-sensing start-up, low-voltage cascode bias, class-AB bias |
| fc_core | analog/fc_core.spice, layout/fc_core.py | VDD VSS IP IM PHA PHAB PHB PHBB VBN VBP DN1 DN2 DP1 DP2 | input modulator (four CMOS switches) and complementary input pairs, 2 x 40 uA; drawn (doc/fc_core_layout.png, made by scripts/layout_png.py) |
| fc_fold | analog/fc_fold.spice | VDD VSS DN1 DN2 DP1 DP2 DA DAB DB DBB VBP VCP VCN VBN VABN VABP GP GN CP CN | folded cascode with a demodulator between each active load and its cascodes |
| fc_out | analog/fc_out.spice | VDD VSS GP GN CP CN VABN VABP ENH ENHB OUT | floating class-AB output stage, Miller caps to CP and CN |
| fc_fb | analog/fc_fb.spice | OUTF FB REF VSS | RG and RF = 39 RG from one rppd unit (RF lines typed out by scripts/fc_fb_rf_units.py) |
| fc_ls | analog/fc_ls.spice | VDD VSS VDL PH_L EN_L PHA PHAB PHB PHBB DA DAB DB DBB ENH ENHB | level shifters, break-before-make modulator phases, make-before-break demodulator phases, enable with VDL detection |
| fc_ctrl | analog/fc_ctrl.spice, rtl/fc_ctrl.sv | VDL VSS CLK RST_N EN TM1 TM0 PH_L EN_L | divide-by-2 with reset and test mode; sg13g2 cells, or the RTL through d_cosim |

analog/fc_amp.spice and analog/fatchop.spice only wire the leaves. The internal nets are the
enable at VDD levels (ENH, ENHB), the bias lines (VBN, VBP current sources, VCN, VCP cascodes,
VABN, VABP class-AB), the modulator phases (PHA, PHAB, PHB, PHBB), the demodulator phases (DA,
DAB, DB, DBB), the folding nodes (DN1, DN2, DP1, DP2), the output pair's gates (GP, GN) and the
cascode sources where the Miller current returns (CP, CN).

At a chop edge the old modulator phase turns off at once, the demodulators swap about 5 ns
later with both pairs conducting for 0.6 to 0.8 ns, and the new modulator phase turns on 20 ns
after the edge. The overlap keeps a path for the folding nodes' current, and it is kept short
because during it the two cascode sources are tied.

## Layout of fc_core

![fc_core](doc/fc_core_layout.png)

fc_core is drawn by layout/fc_core.py from the kit's nmosHV and pmosHV PCells, with its wires as
the script's own rectangles on Metal1 to Metal3. From the top: the PMOS tail in a VDD well, the
PMOS pair in its own well at TP, the modulator, then the NMOS pair with its tail. Each pair is a
common-centroid array of two rows, ABBA over BAAB, with a one-finger dummy at every row end
(NMOS units 20u/2u of two fingers, PMOS units 40u/2u of four). The NMOS pair and tail sit in one
p+ ring to VSS; the PMOS pair's well has an n+ ring to TP and a p+ ring to VSS outside it. The
four switches are mirrored about the modulator's centre line (SA1 with SA2, SB2 with SB1), so
that INA and INB see each other's wiring in the mirror. IP's and IM's tracks run at two heights,
because one crossing can't be drawn as its own mirror, and each runs on past the other output's
strips; their wiring differs by 0.07 fF (2.89 against 2.81 fF in the extracted netlist).

| figure | value | run |
|---|---|---|
| size | 55.1 x 95.2 um, 5,247 um2 | signoff run signoff/fatchop_core.toml |
| wiring capacitance | 302 fF (capacitance only) | the same run |
| INA, INB wiring | 98.29 fF, 98.17 fF | extracted netlist |
| input capacitance, phase A less B and IP less IM | -0.17 to +0.11 fF (limit 30 fF) | bench core_cap, tt, slow, fast, extracted |
| LU.b, farthest N+ from a substrate tie | 14.6 um (limit 20 um) | make rules |

DRC (the kit's KLayout deck) finds no error and LVS matches all 14 devices. The planted layout
fault, tests/faults/core_pattern_slip.patch, draws the NMOS pair's lower row ABBB for ABBA, and
is caught by LVS and by the input-capacitance row (-92.3 fF).

## Using the channel

The bridge connects to INP and INN, and OUTF is tied to OUT at the pin. The benches excite the
bridge from VDD, as in a ratiometric sensor, so that no input is driven above a supply that is
still rising; a bridge on another supply should not come up before VDD. The channel needs the
500 kHz clock on CLK, which it divides by two for the 250 kHz chop, and VDL for its controller.
With EN low the channel is powered down: the bias, the tails and the output pair are off, OUT is
high-impedance, and the switches are static. A VDL-presence detector in fc_ls holds the channel
in power-down whenever VDL is absent, whatever EN does. After EN rises the output is within
0.1 % of its final chop-averaged value in under 40 us. The ADC that follows should average over
whole chop periods (4 us), because the output carries a chop-frequency triangle of a few tens of
mV on top of the signal.

The test mode holds one chop phase for production test: TM1 TM0 = 01 holds phase A and 10 holds
phase B. Half the difference of the two held outputs, divided by Gb, is the raw offset of the
amplifier, and their mean is the unchopped part of the residual offset.

## Results

These figures come from the whole `signoff run` of both configurations at commit f2e3dfa, run by
`.ci/run` on a clean clone with an empty HOME on 2026-12-25. fc_core is simulated from its
extraction (**extracted**: Magic, capacitance only, from the GDS of layout/fc_core.py); every
other block from its SPICE netlist with estimated wire loads. The columns marked schematic give
the same rows from the last run with fc_core on its schematic (commit f192f6b). Mismatch rows run
20 seeds (offset) or 10 seeds (gain) at each corner.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| offset, vos_uv, extracted | -50 to 50 uV | -7.6 to +6.8 uV | -9.3 to +6.9 uV | -6.4 to +8.6 uV | met |
| offset, vos_uv, schematic | | -8.6 to +10.2 uV | -11.3 to +9.2 uV | -6.8 to +11.5 uV | met |
| noise, vn_1mhz_nv, extracted | at most 30 nV/rtHz | 16.6 | 15.5 | 16.9 | met (.noise estimate, both held phases) |
| noise, vn_1mhz_nv, schematic | | 16.6 | 15.6 | 16.9 | met |
| gain, gain | 39.6 to 40.4 | 39.979 to 40.139 | 39.974 to 40.156 | 39.975 to 40.133 | met, every run ends |
| wake, t_wake_us | at most 40 us | 13.5 us | 13.5 us | 9.5 us | met |
| phase_margin, pm_deg | at least 60 deg | 83.7 to 87.3 | 84.3 to 87.4 | 82.9 to 87.0 | met |
| idd_on, idd_on_ua | at most 400 uA at tt | 238.9 uA | | | met |
| idd_off, idd_off_ua | at most 1 uA at fast | | | 0.069 uA | met |
| function_tt and function, out_err_mv | -6 to 6 mV | -0.130 mV | -0.158 mV | -0.068 mV | met |
| chopping, chop_periods | at least 10 | 10 | 10 | 10 | met |
| startup, t_ref_us (10 us ramp, 2 ms ramp, 1 us enable pulse) | at most 40 us | 0, 0, 1.23 us | 0, 0, 1.28 us | 0, 0, 1.17 us | met |
| model, logic and flow rows | | | | | pending: not built yet |
| offset_stretch (stretch) | -10 to 10 uV | | | | met at every seed (extracted) |
| ripple (stretch) | at most 50 mVpp at tt | 6.9 to 77.0 mVpp | | | 6 of 20 seeds over, printed |

Every row but offset and noise comes from the run with fc_core extracted. The ripple follows each
seed's raw offset, and the extracted core's unit devices draw their mismatch apart, so its seeds
are not the schematic's (there 2 of 20 were over, at most 54.4 mVpp).

The drawn core alone, from `signoff run signoff/fatchop_core.toml` in the same CI run: DRC zero
errors, LVS match, 5,247 um2 and 302 fF of wiring, and the row below; SIGNOFF PASS.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| input_cap_phase, dcap_ff (design review R1, L1) | -30 to 30 fF | -0.16 to +0.11 | -0.16 to +0.11 | -0.17 to +0.11 | met |

The project's own rows of the channel, from the same run:

| row | limit | figure (tt, slow, fast) | state |
|---|---|---|---|
| offset_equal_source, vos_uv (design review R1) | -50 to 50 uV | 0.71, -0.64, 1.55 uV | met |
| fold_step, fold_step_mv (R2, R15) | at most 150 mV | 31.5, 32.2, 30.1 mV | met |
| loop_broken, lg10_db (R8) | at least 60 dB | 74.9 to 82.3, 74.0 to 80.8, 73.9 to 84.1 dB | met |
| modulator_dead_time, mod_dead_ns | 10 to 40 ns | 21.3, 21.8 to 21.9, 19.7 ns | met |
| demodulator_overlap, dem_overlap_ns (R15, V3) | 0.5 to 1 ns | 0.71 to 0.74, 0.63 to 0.66, 0.78 to 0.81 ns | met |
| demodulator_inside, dem_lead_ns | at least 0 ns | 4.6, 4.6 to 4.7, 4.4 to 4.5 ns | met |
| demodulator_before_make, dem_lag_ns | at least 0 ns | 14.0, 15.1 to 15.2, 11.6 ns | met |
| phase_complements, pair_err_v | at most 0.1 V | under 1 uV | met |
| ringing, ring_pct (S2) | at most 10 % | 0.018 to 0.047, 0.021 to 0.048, 0.028 to 0.060 % | met |
| offset_chopping, offset_equal_source_chopping (V4) | at least 2 | 2 | met |
| gain_chopping (V4) | at least 4 | 4 | met |
| wake_chopping (V4) | at least 10 | 10 | met |

Also printed by the same run: the output pair's quiescent current iq_out_ua is 67.2 uA at tt and
94.7 uA at fast (design review R3), the current through the floating class-AB devices in
power-down igpgn_off_na is 0.0002 nA at tt and 0.037 nA at fast (R4), the loop's
crossover, 51 to 162 kHz, and V(OUT) at the stability points, 0.53 V or more from either rail
(R7). The nominal offset at tt is -2.58 uV with fc_core extracted (`signoff sim` of the offset
bench, no mismatch) against 0.128 uV on the schematic. What is open, and why, is in
`signoff/pending`, which `make test` prints. The runs outside CI (crossings, sequencing, the
held-phase split and the stop reproducers) are recorded in doc/sweeps.md with their commits;
they were made with fc_core on its schematic.

## Sign-off

The project needs `signoff` (installed on the build machine; `signoff help`), ngspice 45 with
the kit's OSDI models and Icarus's d_cosim shim, Icarus Verilog 13, and the IHP SG13G2 kit under
`$PDK_ROOT`, with KLayout, Magic and Netgen for the drawn core. `signoff run
signoff/fatchop_core.toml` judges fc_core alone: the kit's DRC, LVS against analog/fc_core.spice,
its capacitance-only extraction, the core's own row and its planted layout fault.
`signoff run signoff/fatchop.toml` runs every bench of the channel, with fc_core extracted, at the
corners of the locked limits and judges each row. The last line of each is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands in
`signoff/pending`, each with its reason.

    make test         # the short tests of the project's scripts, the kit rules, both sign-offs, signoff/pending
    make layout       # fc_core's GDS from layout/fc_core.py, under build/gds
    make rules        # LU.b and the wide-line spacing on the drawn core (scripts/kit_rules.py)
    make demo         # function, nominal offset, supply and wake at tt in one call (75 s on 8 cores)
    make static       # outside CI: held-phase split of the offset, 20 seeds at tt, slow and fast
    make crossings    # outside CI: ls_timing, startup, stability and 4 held-phase seeds at the crossings
    make sequencing   # outside CI: VDD first, VDL removed, EN toggled, test mode, at slow and fast
    make stops        # outside CI: the decks that reproduce runs stopping in ngspice

`.ci/run` installs what the project imports, checks for the tools, and runs `make test`. The
runs outside CI use sweeps/fatchop_sweeps.toml, which includes the sign-off configuration and
adds the crossing corners, their benches and rows that gate nothing in CI.

## Bench timings

Wall time of each run in the whole run above (fc_core extracted), on one thread each while up
to eight runs shared the machine's 8 cores, read from the run folders' file times by
scripts/run_times.py. The whole `.ci/run` took 16.6 minutes; the channel's benches took 968 s of
wall time and 7,276 core-seconds, against the budget of 12,000, and the drawn core's sign-off
(DRC, LVS, extraction, its row and its planted fault) about 20 s.

| bench | runs a corner | tt | slow | fast | note |
|---|---|---|---|---|---|
| offset | 20 | 20 to 21 s | 20 to 22 s | 22 to 23 s | 25 us, controller co-simulated |
| gain | 10 | 124 to 132 s | 135 to 142 s | 127 to 136 s | three stepped runs of 40 to 64 us a seed |
| function | 1 | 73 s | 73 s | 72 s | 64 us, controller on transistors |
| offset_eq | 1 | 22 s | 22 s | 23 s | |
| wake | 1 | 59 s | 60 s | 60 s | 25 us and 50 us |
| supply | 1 | 76 s | | 74 s | 26 us and 60 us, controller on transistors |
| startup | 1 | 138 s | 137 s | 134 s | four runs, 2 ms ramp with the clock stopped |
| stability | 1 | 182 s | 182 s | 181 s | twelve AC runs from a transient operating point |
| noise | 1 | 36 s | 39 s | 37 s | |
| ringing | 1 | 114 s | 117 s | 109 s | six current steps from the held operating point |
| ls_timing | 1 | 5 s | 5 s | 5 s | fc_ls alone |

In core-seconds the gain bench is about half of the run (3,964) and the offset bench a sixth
(1,274). The extracted core (84 devices, dummies included, in place of 12) made the runs about 15 %
longer than on the schematic.

## Documents

- doc/design_review.rst: one row for each finding of the design review, with the test or run
  that shows it handled and its result.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/sweeps.md: the runs outside CI, with the commit that made them.
