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
    make demo    # function, nominal offset, supply and wake at tt in one call, about 2 minutes

`.ci/run` is the whole sign-off of the repository (about an hour on 8 cores, see Bench timings);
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
| fc_out | analog/fc_out.spice | VDD VSS GP GN CP CN VABN VABP ENH ENHB OUT | floating class-AB output stage, Miller caps to CP and CN |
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
amplifier, and their mean is the unchopped part of the residual offset. model/tester.py computes
both, and the chopped residual, from the three averaged outputs, and fails when a record does not
hold the phase it is labelled with. doc/datasheet.md is the channel's datasheet.

With NE high the channel runs in the notch mode: fc_notch takes the chop ripple off OUT and gives
it at OUTN, where the converter's 10 pF then sits, while OUT carries one 10 pF sampling capacitor
at a time. Two banks of two 10 pF cmim capacitors take turns: one samples OUT at the middle of
phase A and of the next phase B, a quarter period from the chop edges, while the other, holding
the previous pair, is joined to OUTN, which moves by two thirds of its distance to the pair's mean
once a period. The ripple, odd over a half period, leaves the pair's mean at the period's mean.
The capacitors take 26,600 um2. While NE, EN or RST_N is low, or a phase is held, and for a whole
period after, OUTN is joined to OUT; the first period after a release primes the four capacitors
from OUTN while it still tracks, so no stale charge kicks OUT. OUTN is passive: it suits an input
that keeps its charge between samples (a converter with its own buffer, a continuous-time
modulator); a sampling converter that resets its input before each acquisition takes charge from
the bank and reads about a third low, so it takes OUT and averages (doc/datasheet.md).

## Results

These figures come from the whole `signoff run` of both configurations at commit c156feb, run by
`.ci/run` on a clean clone with an empty HOME on 2026-12-25; both end in **SIGNOFF PASS**. fc_core
is simulated from its extraction (**extracted**: Magic, capacitance only, from the GDS of
layout/fc_core.py), every other block from its SPICE netlist with estimated wire loads, and fc_ctrl
from the flow's netlist (function, supply and start-up benches) or as its RTL through d_cosim.
Figures marked **model** come from the error-and-noise model. Mismatch rows run 20 seeds (offset)
or 10 seeds (gain) at each corner. doc/datasheet.md gives the same figures with their curves.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| offset, vos_uv | -50 to 50 uV | -7.2 to +4.8 uV | -8.1 to +3.9 uV | -6.3 to +5.9 uV | met |
| gain, gain | 39.6 to 40.4 | 39.919 to 40.038 | 39.910 to 40.043 | 39.918 to 40.037 | met, every run ends |
| wake, t_wake_us | at most 40 us | 13.5 us | 13.5 us | 9.5 us | met |
| noise, vn_1mhz_nv | at most 30 nV/rtHz | 16.6 | 15.5 | 16.9 | met (.noise estimate, both held phases) |
| phase_margin, pm_deg | at least 60 deg | 83.7 to 87.3 | 84.3 to 87.4 | 82.9 to 87.0 | met |
| idd_on, idd_on_ua | at most 400 uA at tt | 238.9 uA | | | met |
| idd_off, idd_off_ua | at most 1 uA at fast | | | 0.097 uA | met |
| model, err_pct (model against extracted) | -0.5 to 0.5 % at tt | +0.0037 % | (+0.0078 %) | (-0.0049 %) | met |
| function_tt and function, out_err_mv | -6 to 6 mV | -0.140 mV | -0.159 mV | -0.071 mV | met |
| chopping, chop_periods | at least 10 | 10 | 10 | 10 | met |
| startup, t_ref_us (10 us ramp, 2 ms ramp, 1 us enable pulse) | at most 40 us | 0, 0, 1.23 us | 0, 0, 1.28 us | 0, 0, 1.17 us | met |
| logic_bench, failures; logic_unknown, reset_unknowns | 0 | 0; 0 | | | met |
| route_drc, route_drc_violations | 0 | 0 | | | met |
| setup_slow, hold_slow; setup_fast, hold_fast (ns, 5 % derate) | at least 0 | 18.42, 0.79; 19.27, 0.28 | | | met |
| offset_stretch (stretch) | -10 to 10 uV | | | | met at every seed |
| ripple (stretch) | at most 50 mVpp at tt | 3.9 to 46.8 mVpp | | | met at every seed, printed |

The gain row's figures come from the gain bench of that commit, three runs a seed whose first
level at the rails was averaged from 12 us after chopping started. The same bench with that level
averaged from 8 us, as it stood until it became one run, read up to 0.031 off the settled gain at
tt (seeds 1 and 2) and 0.084 off at slow (nominal channel), so the figures above carry some such
error too (not measured). The bench now reads the settled gain (design failure notes, entry 38):
39.989 to 40.004 for the nominal channel over the three corners and 40.011 to 40.049 for seeds 1
and 2 at tt, not yet from a whole run.

The model's agreement is judged at tt. The logic and flow rows are figures of one run each, with
no analog corner. The supply bench also prints the powered-down current at tt, where it reads
-0.005 uA against +0.002 uA with the hand-written controller, which had its own clock input cell.
The flow's netlist takes CLK straight to the flip-flop, so the bench's clock cell, on its own
supply, now drives the flip-flop's clock pin, which would return part of that charge through VDL
(not traced further). The row is judged at fast, where it reads 0.097 uA.

The mismatch draws of this run differ from the runs before the flow's controller netlist came in,
because the seeds are drawn over every device of the netlist, so the gain, offset and ripple of
each seed moved (the gain row was 39.974 to 40.156 and the ripple 6.9 to
77.0 mVpp at commit f2e3dfa).

The drawn core alone, from `signoff run signoff/fatchop_core.toml` in the same CI run: DRC zero
errors, LVS match, 5,247 um2 and 302 fF of wiring, and the row below; SIGNOFF PASS.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| input_cap_phase, dcap_ff (design review R1, L1) | -30 to 30 fF | -0.16 to +0.11 | -0.16 to +0.11 | -0.17 to +0.11 | met |

The project's own rows of the channel, from the same run:

| row | limit | figure (tt, slow, fast) | state |
|---|---|---|---|
| channel_floor, floor_nv (model, design review R9) | at most 30 nV/rtHz | 21.7, 19.9, 22.6 | met (.noise estimate) |
| offset_equal_source, vos_uv (design review R1) | -50 to 50 uV | 0.71, -0.64, 1.55 uV | met |
| fold_step, fold_step_mv (R2, R15) | at most 150 mV | 28.9, 33.5, 29.4 mV | met |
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
power-down igpgn_off_na is 0.0002 nA at tt and 0.037 nA at fast (R4), the loop's crossover, 51 to
162 kHz, and V(OUT) at the stability points, 0.53 V or more from either rail (R7). The model
bench prints the 0.1 to 10 Hz noise at the pins, 0.072, 0.066 and 0.074 uVrms at tt, slow and
fast (an estimate from .noise with the choppers held), and the held-phase tester's terms of the
nominal channel. What is open, and why, is in `signoff/pending`, which `make test` prints. The
runs outside CI (crossings, sequencing, the held-phase split, the model's records and the stop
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
| rf_unit_short | XRF38 ends at FB, so RF is 38 units (the model's ratio reads 38) | row function_tt | -8.69 mV at tt |
| notch_primed_slip | fc_notch's latch "primed" set from NB_L's low phase, so the priming period is skipped and a stale bank joins OUTN at the release | row notch_wake_tt | no t_wake_us at tt: OUTN still settling at the run's end (signoff sim of notch_wake with the patch) |
| ls_interlock_slip | fc_ls's phase-B release interlock wired to DAB for DA | row demodulator_overlap | down to -2.86 ns, at the B-to-A edge |
| tm_decode_swap | test mode 01 holds phase B and 10 phase A | row logic_bench | 16,328 failures |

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
    make demo         # function, nominal offset, supply and wake at tt in one call (85 s on 8 cores)
    make static       # outside CI: held-phase split of the offset, 20 seeds at tt, slow and fast
    make records      # outside CI: make static, then the model's gain record, as CSV files in build/records
    make crossings    # outside CI: ls_timing, startup, stability and 4 held-phase seeds at the crossings
    make sequencing   # outside CI: VDD first, VDL removed, EN toggled, test mode, at slow and fast
    make ctrl_edges   # outside CI: the controller's delay from CLK to PH_L and its duty error
    make stops        # outside CI: the decks that reproduce runs stopping in ngspice

`.ci/run` installs what the project imports, checks for the tools, and runs `make test`. The
runs outside CI use sweeps/fatchop_sweeps.toml, which includes the sign-off configuration and
adds the crossing corners, their benches and rows that gate nothing in CI.
`python3 scripts/datasheet_plots.py --spec build/signoff/fatchop/spec` draws the datasheet's
curves from a whole run's folders (and `--records build/records` for the model's gain record).

## Bench timings

The notch mode's landing (commit a1fc913) was run as a whole `.ci/run` on a clean clone with an
empty HOME, and that run had not ended when this was written, so the table below is still the
run before the notch. Read from that run's folders: its held benches (stability) stopped in ngspice
in some cases at every corner (design failure notes, entry 37), its 60 direct offset seeds gave
-14.6 to +5.7 uV, its gain seeds 39.825 to 40.106, its notch seeds -18.5 to +1.5 uV with at most
0.39 mVpp at OUTN, and the notch's 60 seeds took the better part of a quarter of an hour on the 8
cores. The budget of 12,000 core-seconds is not shown met (signoff/pending, ci_budget).

Wall time of each run in the whole run above, on one thread each while up to eight runs shared
the machine's 8 cores, read from the run folders' file times by scripts/run_times.py. The whole
`.ci/run` took 22.1 minutes (1,328 s): 19.4 minutes for the channel's benches, 75 s for its
planted faults, about 20 s for the drawn core's sign-off and 40 s for `make flow`. The channel's
runs, its faults included, took 9,123 core-seconds against the budget of 12,000. The last
`.ci/run`, of commit 2f6d195 (the same circuits and benches, with the pending list and documents
changed), gave the same figures in 20.4 minutes and 8,360 core-seconds.

| bench | runs a corner | tt | slow | fast | note |
|---|---|---|---|---|---|
| offset | 20 | 24 to 29 s | 25 to 30 s | 24 to 29 s | 25 us, controller co-simulated |
| gain | 10 | 248 to 306 s | 286 to 318 s | 299 s | one stepped run of 155.6 us a seed, CPU time of its own runs (below) |
| function | 1 | 72 s | 88 s | 90 s | 64 us, controller on transistors |
| offset_eq | 1 | 24 s | 24 s | 26 s | |
| wake | 1 | 71 s | 71 s | 70 s | 25 us and 50 us |
| supply | 1 | 84 s | | 87 s | 26 us and 60 us, controller on transistors |
| startup | 1 | 161 s | 160 s | 159 s | four runs, 2 ms ramp with the clock stopped |
| stability | 1 | 212 s | 224 s | 218 s | twelve AC runs from a transient operating point |
| noise | 1 | 50 s | 48 s | 43 s | |
| ringing | 1 | 127 s | 129 s | 123 s | six current steps from the held operating point |
| ls_timing | 1 | 5 s | 5 s | 5 s | fc_ls alone |
| model | 1 | 128 s | 127 s | 122 s | network, held follower, held-phase run, 10 mV run |
| logic | 1 | 1 s | | | Icarus, RTL and gates |
| flow | 1 | 40 s | | | ORFS on up to 8 threads, counted at its wall time |

In core-seconds the gain bench is about half of the run (4,666) and the offset bench a sixth
(1,560). The runs took about a fifth longer than at commit f2e3dfa (gain seeds 124 to 142 s there),
where the controller's netlist was the hand-written one and the mismatch draws were other; which
of the two, or the machine, made the difference was not looked into.

The gain row is the bench as it now stands, one run a seed in place of three (design failure
notes, entry 38), and was measured apart from the whole run: `signoff sim` of the gain bench with
fc_core extracted and the controller through d_cosim, for the nominal channel at each corner and
for seeds 1 and 2 at tt, two runs at a time on a machine shared with other work. Its figures are
CPU seconds of ngspice, which such sharing stretches, so they are not comparable with the wall
times above. Run side by side with the three runs it replaced, on the same machine and at the
same time, the one run took 248 against 274 s at tt, 286 against 286 s at slow and 299 against
273 s at fast. That is no gain in CPU time, because every level needs its settling at the slow
corner's time constants, but the gain now reads within 0.01 of its settled value, where the three
runs read up to 0.084 off.

## Documents

- doc/design_review.rst: one row for each finding of the design review, with the test or run
  that shows it handled and its result.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/sweeps.md: the runs outside CI, with the commit that made them.
- doc/datasheet.md: the channel's datasheet, with its curves (PNG files in doc/, drawn by
  scripts/datasheet_plots.py).
