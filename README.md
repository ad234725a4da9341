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
 NE                                                              DA DAB DB DBB (demodulators)
                                                                 ENH ENHB
                                      -NQ_L NB_L NS_L-> fc_notch (VDD): OUT -> 2 x 2 Cs -> OUTN -+- 10 pF
                                                                        (notch mode, ADC at OUTN)
 fc_bias (VDD): self-biased reference, start-up, low-voltage cascode and class-AB bias
```

## Getting started

    .ci/run      # set-up and test: installs what the project uses, then runs make test
    make demo    # function, nominal offset, supply and wake at tt in one call, about 4 minutes

`.ci/run` is the whole sign-off of the repository (about 48 minutes on 8 cores, see Bench timings);
its last line, and the last line of each `signoff run` in it, says what is signed off: only
SIGNOFF PASS is. `make plots` installs matplotlib and draws the datasheet's curves from the run
folders that `make test` leaves under build/.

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
| OUT | output | channel output, drives the 10 pF ADC input in the direct mode |
| OUTN | output | notch mode output (NE high): OUT with the chop ripple removed, passive, for a capacitive input that keeps its charge; joined to OUT while the notch tracks |
| OUTF | input | top of the gain network, tied to OUT |
| CLK | input | 500 kHz clock at VDL levels, divided by two for the 250 kHz chop |
| RST_N | input | reset, active low |
| EN | input | enable; low is power-down |
| TM1, TM0 | input | test mode: 00 and 11 chop, 01 holds phase A, 10 holds phase B |
| NE | input | notch mode at VDL levels: high runs the SC notch at OUTN, low is the direct mode |

## Blocks

| leaf | file | ports (in order) | what it is |
|---|---|---|---|
| fc_bias | analog/fc_bias.spice | VDD VSS ENH ENHB VBN VBP VCN VCP VABN VABP | rppd beta multiplier (5 uA) with a level-sensing start-up, low-voltage cascode bias, class-AB bias |
| fc_core | analog/fc_core.spice, layout/fc_core.py | VDD VSS IP IM PHA PHAB PHB PHBB VBN VBP DN1 DN2 DP1 DP2 | input modulator (four CMOS switches) and complementary input pairs, 2 x 40 uA; drawn (doc/fc_core_layout.png, made by scripts/layout_png.py) |
| fc_fold | analog/fc_fold.spice | VDD VSS DN1 DN2 DP1 DP2 DA DAB DB DBB VBP VCP VCN VBN VABN VABP GP GN CP CN | folded cascode with a demodulator between each active load and its cascodes |
| fc_out | analog/fc_out.spice | VDD VSS GP GN CP CN VABN VABP ENH ENHB OUT | floating class-AB output stage, Miller caps to CP and CN, each output gate damped by 4 pF and 2 kOhm to its source rail |
| fc_fb | analog/fc_fb.spice | OUTF FB REF VSS | RG and RF = 39 RG from one rppd unit (RF lines typed out by scripts/fc_fb_rf_units.py) |
| fc_ls | analog/fc_ls.spice | VDD VSS VDL PH_L EN_L PHA PHAB PHB PHBB DA DAB DB DBB ENH ENHB | level shifters, break-before-make modulator phases, make-before-break demodulator phases, enable with VDL detection |
| fc_notch | analog/fc_notch.spice | VDD VSS VDL NQ_L NB_L NS_L ENH ENHB OUT OUTN | SC notch: two banks of two 10 pF cmim capacitors sampled a quarter period after each chop edge and shared with OUTN's load once a period; level shifters whose slow rise makes the non-overlap, series CMOS switches, the priming latch |
| fc_ctrl | rtl/fc_ctrl.sv, analog/fc_ctrl.spice (written by scripts/ctrl_netlist.py from the flow's netlist) | VDL VSS CLK RST_N EN TM1 TM0 NE PH_L EN_L NQ_L NB_L NS_L | divide-by-2 with reset and test mode, and the notch's lines from flip-flops on the falling clock edge; the flow's sg13g2 cells, or the RTL through d_cosim |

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

fc_core is drawn by layout/fc_core.py from the kit's nmosHV and pmosHV PCells, with its wires as the
script's own rectangles on Metal1 to Metal3. From the top: the PMOS tail in a VDD well, the PMOS
pair in its own well at TP, the modulator, then the NMOS pair with its tail. Each pair is a
common-centroid array of two rows, ABBA over BAAB, with a one-finger dummy at every row end (NMOS
units 20u/2u of two fingers, PMOS units 40u/2u of four). The NMOS pair and tail sit in one p+ ring
to VSS; the PMOS pair's well has an n+ ring to TP and a p+ ring to VSS outside it. The four
switches, each an NMOS of 0.3/0.45 um and a PMOS of 0.6/0.45 um (the kit's least width), are
mirrored about the modulator's centre line (SA1 with SA2, SB2 with SB1), so that INA and INB see
each other's wiring in the mirror. IP's and IM's tracks run at two heights, because one crossing
can't be drawn as its own mirror, and each runs on past the other output's strips; their wiring
differs by 0.06 fF (2.51 against 2.45 fF in the extracted netlist).

| figure | value | run |
|---|---|---|
| size | 55.1 x 95.2 um, 5,247 um2 | signoff run signoff/fatchop_core.toml |
| wiring capacitance | 301 fF (capacitance only) | the same run |
| INA, INB wiring | 98.03 fF, 97.90 fF | extracted netlist |
| input capacitance, phase A less B and IP less IM | -0.18 to +0.11 fF (limit 30 fF) | bench core_cap, tt, slow, fast, extracted |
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
amplifier, and their mean is the unchopped part of the residual offset. model/tester.py computes
both, and the chopped residual, from the three averaged outputs, and fails when a record does not
hold the phase it is labelled with. doc/datasheet.md is the channel's datasheet.

With NE high the channel runs in the notch mode: fc_notch takes the chop ripple off OUT and gives
it at OUTN, where the converter's 10 pF then sits, while OUT carries one 10 pF sampling capacitor
through three switches, none for a few ns at each of the notch's edges, and OUTN's 10 pF while the
notch tracks; fc_out's damped output gates keep the output stage settled with each of these. Two
banks of two 10 pF cmim capacitors take turns: one samples OUT at the middle of phase A and of the
next phase B, a quarter period from the chop edges, while the other, holding the previous pair, is
joined to OUTN, which moves by two thirds of its distance to the pair's mean once a period. The
ripple, odd over a half period, leaves the pair's mean at the period's mean. The capacitors take
26,600 um2. While NE, EN or RST_N is low, or a phase is held, and for a whole period after, OUTN is
joined to OUT; the first period after a release primes the four capacitors from OUTN while it still
tracks, so whatever charge power-down left on them is spent before the first sample. That charge
kicks OUT and OUTN once, at the release (doc/datasheet.md). OUTN is passive: it suits an input that
keeps its charge between samples (a converter with its own buffer, a continuous-time modulator); a
sampling converter that resets its input before each acquisition takes charge from the bank and
reads about a third low, so it takes OUT and averages (doc/datasheet.md).

## Results

These figures come from the whole `.ci/run` of commit fa1a216 on a clean clone with an empty HOME
(2026-12-27): `signoff run` of signoff/fatchop.toml and signoff/fatchop_core.toml. Both runs end
in **SIGNOFF PASS**, the channel's with every row and planted fault met (49 spec items, 4
faults). fc_core
is simulated from its extraction (**extracted**: Magic, capacitance only, from the GDS of
layout/fc_core.py), every other block from its SPICE netlist with estimated wire loads, and fc_ctrl
from the flow's netlist (function, supply and start-up benches) or as its RTL through d_cosim
(offset, gain, wake and the notch's benches); the benches that hold a phase with the clock stopped
(stability, ringing, noise, the model's follower, notch_gap) take its static outputs from kit
buffers (analog/fc_ctrl_lines.spice). Every bench integrates with ngspice's truncation-error
tolerance trtol = 1 (benches/setup.inc, benches/optran.inc; design failure notes, entry 44).
Figures marked **model** come from the error-and-noise model. Mismatch rows run 20 seeds
(offset, offset_cm_low, offset_cm_high, notch_offset) or 10 seeds (gain) at each corner.
doc/datasheet.md gives the same figures with their curves.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| offset, vos_uv (VD = 0, VCM = VDD/2) | -50 to 50 uV | -4.2 to +6.5 uV | -5.1 to +5.8 uV | -3.8 to +7.3 uV | met |
| offset_cm_low, vos_low_uv (VCM = 0.2 V, intercept of 5 and 25 mV at the pins) | -50 to 50 uV | -24.2 to +13.9 uV | -21.6 to +11.7 uV | -34.6 to +6.4 uV | met |
| offset_cm_high, vos_high_uv (VCM = VDD - 0.2 V, intercept of -25 and -5 mV) | -50 to 50 uV | +11.0 to +25.9 uV | +6.1 to +21.6 uV | +20.5 to +38.7 uV | met |
| gain, gain | 39.6 to 40.4 | 39.937 to 40.063 | 39.932 to 40.065 | 39.935 to 40.062 | met |
| wake, t_wake_us | at most 40 us | 13.5 us | 13.5 us | 9.5 us | met |
| noise, vn_1mhz_nv | at most 30 nV/rtHz | 22.0 | 20.9 | 22.4 | met (.noise estimate, both held phases) |
| phase_margin, pm_deg | at least 60 deg | 82.8 to 86.8 | 83.4 to 87.0 | 81.9 to 86.5 | met |
| idd_on, idd_on_ua | at most 400 uA at tt | 238.9 uA | | | met |
| idd_off, idd_off_ua | at most 1 uA at fast | | | 0.402 uA | met |
| model, err_pct (model against extracted) | -0.5 to 0.5 % at tt | -0.029 % | (-0.038 %) | (-0.028 %) | met |
| function_tt and function, out_err_mv | -6 to 6 mV | +0.061 mV | +0.032 mV | +0.079 mV | met |
| chopping, chop_periods | at least 10 | 10 | 10 | 10 | met |
| startup, t_ref_us (10 us ramp, 2 ms ramp, 1 us enable pulse) | at most 40 us | 0, 0, 1.27 us | 0, 0, 1.32 us | 0, 0, 1.20 us | met |
| logic_bench, failures; logic_unknown, reset_unknowns | 0 | 0; 0 | | | met |
| route_drc, route_drc_violations | 0 | 0 | | | met |
| setup_slow, hold_slow; setup_fast, hold_fast (ns, 5 % derate) | at least 0 | 18.69, 0.39; 19.40, 0.11 | | | met |
| notch_ripple, V(OUTN) peak-to-peak | at most 5 mVpp at tt | 0.157 to 0.266 mVpp | | | met |
| notch_offset, (<V(OUTN)> - VCM)/Gb | -50 to 50 uV | -7.0 to +3.0 uV | -8.1 to +2.3 uV | -5.5 to +5.6 uV | met |
| notch_wake and notch_wake_tt, t_wake_us at OUTN | at most 40 us | 20.5 us | 24.5 us | 20.5 us | met |
| notch_function, out_err_mv at OUTN | -6 to 6 mV | -0.080 mV | -0.118 mV | -0.034 mV | met |
| notch_phase_margin, pm_deg (notch's loads, mid common mode) | at least 60 deg | 82.6 | 83.2 | 81.6 | met |
| offset_stretch (stretch) | -10 to 10 uV | -4.2 to +6.5 uV | -5.1 to +5.8 uV | -3.8 to +7.3 uV | met at every seed, printed |
| ripple (stretch) | at most 50 mVpp at tt | 10.7 to 71.5 mVpp | | | not met at 2 of 20 seeds, printed; 0.16 to 0.27 mVpp at OUTN in the notch mode |

The model's agreement is judged at tt. The logic and flow rows are figures of one run each, with
no analog corner. The gain bench lets each of its three levels settle at the slow corner's time
constants (design failure notes, entry 38), and the three common modes of each seed lie within
0.02 of each other. The notch rows are read at OUTN with the converter's 10 pF there and the
notch's capacitors on OUT, each notch run chopping for at least two whole periods in its window
(notch_chopping) and the wake run for ten (notch_wake_chopping).

The residual offset is read at VDD/2 with VD = 0 (offset), and at the ends of the bridge's
common-mode range, 0.2 V and VDD - 0.2 V, as the intercept of two levels at the pins that have
settled until their last four chop periods agree within 0.1 uV (offset_cm). At the ends one input
pair conducts alone and one device of each modulator switch carries channel charge, which the
pins' unequal source resistances (2.5 kOhm at INP, about 17 kOhm at IM) turn into offset. So the
seeds sit lower at 0.2 V and higher at VDD - 0.2 V than at VDD/2, most at fast, where the
mean of the 20 seeds is -17.4 uV at 0.2 V and +28.0 uV at VDD - 0.2 V. The switches are at the
kit's least width to keep this inside the limit (design failure notes, entry 45).

The mismatch draws are taken over every device of the netlist, so a change of any device moves
every seed's draws. The stretch rows gate nothing. The offset stretch row is met at every seed,
and the ripple stretch row is missed at 2 seeds at tt in the direct mode, while the notch mode
takes the ripple at OUTN to under 0.3 mVpp at every seed at tt (0.131 to 0.174 mVpp at slow and
0.185 to 0.421 mVpp at fast, notch bench).

The powered-down current is 0.088 uA at tt and 0.402 uA at fast, against 0.097 uA at fast at
commit c156feb, before fc_notch; the rise at fast has not been traced to a device. The limit is
1 uA at fast.

The drawn core alone, from `signoff run signoff/fatchop_core.toml` in the same CI run: DRC zero
errors, LVS match, 5,247 um2 and 301 fF of wiring, and the row below; SIGNOFF PASS.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| input_cap_phase, dcap_ff (design review R1, L1) | -30 to 30 fF | -0.18 to +0.11 | -0.18 to +0.11 | -0.18 to +0.11 | met |

The project's own rows of the channel, from the same run:

| row | limit | figure (tt, slow, fast) | state |
|---|---|---|---|
| channel_floor, floor_nv (model, design review R9) | at most 30 nV/rtHz | 26.3, 24.7, 27.2 | met (.noise estimate) |
| offset_equal_source, vos_uv (design review R1) | -50 to 50 uV | +1.13, +0.59, +1.28 uV | met |
| fold_step, fold_step_mv (R2, R15) | at most 150 mV | 39.7, 38.0, 37.4 mV | met |
| loop_broken, lg10_db (R8) | at least 60 dB | 75.2 to 82.3, 74.1 to 80.8, 75.3 to 84.1 dB | met |
| modulator_dead_time, mod_dead_ns | 10 to 40 ns | 21.3, 21.8 to 21.9, 19.7 ns | met |
| demodulator_overlap, dem_overlap_ns (R15, V3) | 0.5 to 1 ns | 0.71 to 0.74, 0.63 to 0.66, 0.78 to 0.81 ns | met |
| demodulator_inside, dem_lead_ns | at least 0 ns | 4.6, 4.6 to 4.7, 4.4 to 4.5 ns | met |
| demodulator_before_make, dem_lag_ns | at least 0 ns | 14.0, 15.1 to 15.2, 11.6 ns | met |
| phase_complements, pair_err_v | at most 0.1 V | under 1 uV | met |
| ringing, ring_pct (S2) | at most 10 % | 0.016 to 0.067, 0.002 to 0.036, 0.007 to 0.123 % | met |
| notch_ringing, ring_pct (the ringing row in the notch mode) | at most 10 % | 0.061, 0.016, 0.133 % | met |
| notch_gap_ringing, ring_pct (W6: an empty Cs joining OUT after the gap, 0.05 ns steps, 5 draws) | at most 10 % | 0.061 to 0.080, 0.098 to 0.144, 0.178 to 0.194 % | met |
| idd_off_novdl, idd_novdl_ua (W7: VDL absent, EN high and low) | at most 1 uA at fast | 0.071 uA, EN high and low | met |
| novdl_disabled, enh_max_v (W7) | at most 0.3 V at fast | 0.11 uV | met |
| offset_chopping, offset_equal_source_chopping (V4) | at least 2 | 2 | met |
| offset_cm_settled, settle_uv (W8: the intercept from each of the last four periods) | at most 0.1 uV | 0.004, 0.044, 0.0001 uV | met |
| offset_cm_chopping (W8) | at least 8 | 8 | met |
| gain_chopping (V4) | at least 4 | 4 | met |
| wake_chopping (V4) | at least 10 | 10 | met |

Also printed by the same run: the output pair's quiescent current iq_out_ua is 67.2 uA at tt and
94.7 uA at fast (design review R3), the current through the floating class-AB devices in
power-down igpgn_off_na is 0.0002 nA at tt and 0.037 nA at fast (R4), the loop's crossover, 51 to
162 kHz, and V(OUT) at the stability points, 0.53 V or more from either rail (R7). The model
bench prints the 0.1 to 10 Hz noise at the pins, 0.085, 0.080 and 0.088 uVrms at tt, slow and
fast (an estimate from .noise with the choppers held), 0.094, 0.086 and 0.101 uVrms at OUTN with
the notch's kT/C added, and the held-phase tester's terms of the nominal channel. What is open,
and why, is in `signoff/pending`, which `make test` prints. The runs outside CI (crossings,
sequencing, the held-phase split, the model's records, the notch's crossings and the stop
reproducers) are recorded in doc/sweeps.md with their commits.

## The controller and its flow

rtl/fc_ctrl.sv is checked by a self-checking testbench (tb/fc_ctrl_tb.sv) that drives it into a
behavioural model of fc_ls (tb/fc_ls_model.sv) and compares it with a reference model written
apart from it (tb/fc_ctrl_ref.sv). Directed sequences (chopping in 00 and 11, each held phase
entered from either phase and left three ways, EN and RST_N clearing in every test mode, with NE
low and high, VDL lost, and the notch stopped and released by each of NE, EN, RST_N and either
held phase) are followed by 3,000 random steps from a fixed seed. The bench checks every output
against the reference, a PH_L edge at each rising CLK and none at a falling one, a 4 us period
with 50 % duty, and, in the fc_ls model, the modulator's dead time, the demodulators' overlap and
the rest state in power-down. For the notch's lines it checks that NQ_L is the divider half a
clock period late, also while a phase is held; that NS_L rises at the second NQ_L fall after the
notch was last stopped and never within a chop period of it; that NB_L toggles at each NQ_L fall
while NS_L is high and is low with it; and that no line moves twice without an input or clock
edge between (a glitch). The reset test (tb/fc_ctrl_reset_tb.sv) counts every unknown output from
power-up through reset and every test mode. scripts/logic_bench.py runs both on the RTL and on
the gates of the flow's netlist with the kit's Verilog cell models (`make logic`).

The notch's lines come from flip-flops on the falling clock edge, each through a gate of NE. EN
and RST_N low clear the flip-flops at once, as they clear the divider; NE low holds the lines low
at once and clears the flip-flops at the next falling edge, and a held phase clears NS_L and NB_L
there too, so a test-mode code that passes through a held one for less than half a clock (TM1 and
TM0 changed in one step) leaves the notch running. No flip-flop is held in its reset in the direct
mode. NS_L is released one whole chop period after the notch was stopped, at a quarter point.

scripts/flow.sh takes fc_ctrl through the kit's stock ORFS flow (platform ihp-sg13g2, the slow and
fast Liberty corners, a 5 % derate in flow/fc_ctrl.sdc) and times each corner alone on the routed
result. The controller is 46 cells on a 95 um die, whose size the platform's power grid sets.
scripts/ctrl_netlist.py writes analog/fc_ctrl.spice from the flow's final netlist, checks that
each notch line is one flip-flop's output through single-input cells (a gate of two inputs could
glitch as both change at one edge), and the sign-off checks that the committed file equals the
one rebuilt by `make flow`. PH_L leaves the divider through the test mode's decode (two paths of
cells, of which one conducts while chopping), and the delay from CLK to PH_L is 0.66, 1.07 and
0.46 ns at tt, slow and fast with a duty error of -0.041, -0.051 and -0.024 ns (`make ctrl_edges`,
the flow's netlist).

## The model

model/ holds the error-and-noise model in Python. The model bench (`python3 -m model.bench`, bench
model) measures at each corner fc_fb's ratio and RG at the working voltages, fc_amp as a held
follower (its loop gain broken between OUT and IM, loaded by the network, and its .noise
spectrum), the held-phase run (held in A, held in B, then chopping, read by the tester from OUT
and from OUTN in the notch mode) and a chopping run at VD = 10 mV. The
model then solves the channel's linear network (bridge arms, RG, RF, A0, the static term as the
offset and the bias currents while chopping) for <V(OUT)> - VCM and compares it with that run. It
also fits the held spectrum as Sw + K/f^alpha, moves the 1/f part to the odd harmonics of the
chop, and gives the 0.1 to 10 Hz noise and the channel's thermal floor. model/notch.py is the
notch's transfer (the mean of an A and a B quarter-point sample, then the lag k = CL/(2 Cs + CL)
a period), the ripple and offset shift it leaves from exponential segments toward the held
outputs, and its kT/C, which the model adds to the band noise. `make records` runs the
records too long for CI: the model's gain over VD from -40 to +40 mV at the three common modes and
the tester over the offset row's seeds.

## Planted faults

Each planted fault is a patch in tests/faults whose first lines say that it is a deliberate test
bug. signoff applies it to a copy of the project and checks that the named row then fails.

| fault | slip | caught by | figure under the fault |
|---|---|---|---|
| core_pattern_slip (fatchop_core) | NMOS pair's lower row drawn ABBB for ABBA | LVS, and row input_cap_phase | -92.3 fF |
| rf_unit_short | XRF38 ends at FB, so RF is 38 units (the model's ratio reads 38) | row function_tt | -8.66 mV at tt |
| notch_primed_slip | fc_notch's latch "primed" set from NB_L's low phase, so the priming period is skipped and a stale bank joins OUTN at the release | row notch_wake_tt | no t_wake_us at tt: OUTN still settling at the run's end (signoff sim of notch_wake with the patch) |
| ls_interlock_slip | fc_ls's phase-B release interlock wired to DAB for DA | row demodulator_overlap | down to -2.86 ns, at the B-to-A edge |
| tm_decode_swap | test mode 01 holds phase B and 10 phase A | row logic_bench | 17,358 failures |

The figures are those that the fault runs of the CI run above printed.

## Sign-off

The project needs `signoff` (installed on the build machine; `signoff help`), ngspice 45 with
the kit's OSDI models and Icarus's d_cosim shim, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT` with KLayout, Magic and Netgen for the drawn core, and OpenROAD, Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow) for the controller. The scripts and
the model use Python with numpy and scipy, and the datasheet's plots matplotlib.
`signoff run signoff/fatchop_core.toml` judges fc_core alone: the kit's DRC, LVS against
analog/fc_core.spice, its capacitance-only extraction, the core's own row and its planted layout
fault. `signoff run signoff/fatchop.toml` runs every bench of the channel, with fc_core extracted,
at the corners of the locked limits, the model, logic and flow benches, the rebuilt controller
netlist and the planted faults, and judges each row. The last line of each is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands in
`signoff/pending`, each with its reason.

    make test         # the short tests of the project's scripts, the kit rules, both sign-offs, signoff/pending
    make layout       # fc_core's GDS from layout/fc_core.py, under build/gds
    make rules        # LU.b and the wide-line spacing on the drawn core (scripts/kit_rules.py)
    make flow         # fc_ctrl through ORFS into build/flow, and its SPICE netlist
    make logic        # the controller's testbench and reset test in Icarus
    make demo         # function, nominal offset, supply and wake at tt in one call
    make static       # outside CI: held-phase split of the offset, 20 seeds at tt, slow and fast
    make records      # outside CI: make static, then the model's gain record, as CSV files in build/records
    make crossings    # outside CI: ls_timing, startup, stability and 4 held-phase seeds at the crossings
    make sequencing   # outside CI: VDD first, VDL removed, EN toggled, test mode, at slow and fast
    make ctrl_edges   # outside CI: the controller's delay from CLK to PH_L and its duty error
    make notch_sweeps # outside CI: the notch rows at the crossings, fc_notch alone, OUTN into a resetting converter
    make stops        # outside CI: the decks that reproduce runs stopping in ngspice
    make plots        # installs matplotlib and draws doc/*.png from the sign-off's run folders

`.ci/run` installs what the project imports, checks for the tools, and runs `make test`. The
runs outside CI use sweeps/fatchop_sweeps.toml, which includes the sign-off configuration and
adds the crossing corners, their benches and rows that gate nothing in CI.
`python3 scripts/datasheet_plots.py --spec build/signoff/fatchop/spec` draws the datasheet's
curves from a whole run's folders (and `--records build/records` for the model's gain record).

## Bench timings

Wall time of each run in the whole run above, on one thread each while up to eight runs shared
the machine's 8 cores, read from the run folders' file times by scripts/run_times.py. The whole
`.ci/run` of commit fa1a216 took 75.4 minutes (4,525 s): 69.8 minutes for the channel's benches,
4.1 minutes for its planted faults, about 20 s for the drawn core's sign-off and 53 s for
`make flow`, with nothing else on the machine. The channel's runs took 33,308 core-seconds and its
planted faults 323, so the whole run is 33,631 core-seconds against the budget of 12,000 (and the
hard limit of 14,400). The budget is not met, and the item stays open in signoff/pending
(ci_budget). The offset_cm bench, 60 runs of 236 us, is half of it. The run of commit f6aa70f,
before offset_cm, took 20,361 core-seconds in 2,883 s while two runs outside CI shared the machine.

| bench | runs a corner | tt | slow | fast | core-seconds, three corners | note |
|---|---|---|---|---|---|---|
| offset_cm | 20 | 265 to 298 s | 265 to 298 s | 260 to 280 s | 16,633 | two common modes, two levels each, 236 us a seed |
| gain | 10 | 152 to 176 s | 157 to 177 s | 164 to 181 s | 5,054 | one stepped run of 155.6 us a seed |
| notch | 20 | 58 to 68 s | 56 to 73 s | 55 to 67 s | 3,785 | notch offset and ripple, 41 us from the tracking state |
| offset | 20 | 28 to 34 s | 30 to 37 s | 27 to 31 s | 1,843 | 25 us, controller co-simulated |
| startup | 1 | 350 s | 356 s | 355 s | 1,061 | four runs, 2 ms ramp with the clock stopped |
| model | 1 | 249 s | 259 s | 268 s | 776 | network, held follower, held-phase runs at OUT and OUTN, 10 mV run |
| function | 1 | 249 s | 265 s | 257 s | 771 | 64 us, controller on transistors |
| stability | 1 | 225 s | 235 s | 222 s | 682 | twelve AC runs from a transient operating point |
| notch_gap | 5 | 32 to 35 s | 35 to 38 s | 26 to 34 s | 500 | 0.3 us at 0.05 ns steps from the held operating point |
| supply | 1 | 234 s |  | 234 s | 468 | 26 us and 60 us, controller on transistors |
| ringing | 1 | 129 s | 132 s | 125 s | 386 | six current steps from the held operating point |
| stability_notch | 1 | 88 s | 95 s | 89 s | 272 | four AC runs with the notch's loads |
| wake | 1 | 81 s | 84 s | 90 s | 255 | 25 us and 50 us |
| notch_wake | 1 | 73 s | 79 s | 78 s | 230 | wake and function at OUTN in one run |
| noise | 1 | 54 s | 53 s | 51 s | 158 |  |
| ringing_notch | 1 | 48 s | 45 s | 43 s | 136 | two current steps with the notch's loads |
| supply_novdl | 1 |  |  | 130 s | 130 | VDL absent, EN high and low, 30 us each |
| offset_eq | 1 | 32 s | 32 s | 35 s | 99 |  |
| flow | 1 | 53 s |  |  | 53 | ORFS on up to 8 threads, counted at its wall time |
| ls_timing | 1 | 5 s | 4 s | 5 s | 14 | fc_ls alone |
| logic | 1 | 2 s |  |  | 2 | Icarus, RTL and gates |

The offset_cm bench is half of the run, the gain bench 15 % and the notch's seeds 11 %. Like the
gain bench, offset_cm needs each level settled at the slow corner's time constants, here until the
intercept moves by under 0.1 uV over four chop periods (design failure notes, entry 45). Against the
whole run before the notch (commit c156feb, 9,123 core-seconds in 22.1 minutes), every
direct-mode run is slower, because fc_notch's switches and level shifters sit in each netlist
(design failure notes, entry 31), the held benches take 2 to 5 ns steps in their
operating-point transient to run at slow (entry 37), and trtol = 1 shortens the steps at every
edge (entry 44). The gain bench was made one
run a seed to shorten it, which gave no saving in CPU time because each level needs its settling
at the slow corner's time constants (entry 38). Fewer seeds or corners would bring the run inside
the budget, and neither is taken.

## Documents

- doc/design_review.rst: one row for each finding of the design review, with the test or run
  that shows it handled and its result.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/sweeps.md: the runs outside CI, with the commit that made them.
- doc/datasheet.md: the channel's datasheet, with its curves (PNG files in doc/, drawn by
  scripts/datasheet_plots.py).
