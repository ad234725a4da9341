# Runs outside CI

These runs use sweeps/fatchop_sweeps.toml, which takes the channel's cells, benches, options and
rows from signoff/fatchop.toml and adds the crossing corners, the held-phase bench, the
sequencing bench and the stop reproducers. Every figure is from the schematic netlists. The
circuits are those of the whole CI run in the README (commit f192f6b). The runs below were made
at commit 634ab5c, whose circuits and benches are the same but for the startup bench, and the
startup crossings at commit 410883a, which changed it.

## Crossings (`make crossings`)

The corners are slow at 3.6 V (ss, -40 C, VDL 1.08 V), fast at 3.0 V (ff, 85 C, VDL 1.32 V),
sf at -40 C with 3.6 V and VDL 1.08 V, fs at 85 C with 3.0 V and VDL 1.32 V, and passives against
transistors (ss MOS with the fast resistors and capacitors at -40 C and 3.0 V, ff MOS with the
slow ones at 85 C and 3.6 V). Each row of signoff/fatchop.toml that the bench feeds is judged
there.

| crossing | dead time (ns) | overlap (ns) | duty error (ns) | phase margin (deg) | loop gain at 10 Hz (dB) | t_ref (us) | static term, 4 seeds (uV) |
|---|---|---|---|---|---|---|---|
| slow, 3.6 V | 18.0 | 0.66 to 0.72 | 0.35 | 84.2 to 87.4 | 74.2 to 81.0 | 0, 0, 1.22 | -1.2 to 2.2 |
| fast, 3.0 V | 23.8 | 0.77 to 0.80 | 0.13 | 83.0 to 87.0 | 73.6 to 83.9 | 0, 0, 1.21 | 0.0 to 4.9 |
| sf, -40 C | 15.2 to 15.3 | 0.63 to 0.67 | 0.15 | 83.4 to 87.0 | 76.1 to 82.9 | 0, 0, 1.11 | -0.5 to 3.1 |
| fs, 85 C | 28.3 to 28.4 | 0.79 to 0.82 | 0.42 | 83.9 to 87.5 | 73.4 to 81.8 | stops in ngspice | -0.3 to 4.4 |
| ss, fast passives | 18.5 | 0.56 to 0.60 | 0.34 | 82.8 to 86.8 | 77.4 to 84.4 | 0, 0, 1.07 | -1.1 to 3.1 |
| ff, slow passives | 23.2 | 0.88 to 0.91 | 0.08 | 84.4 to 87.6 | 72.7 to 80.5 | 0, 0, 1.39 | 0.0 to 3.7 |

Every row is met at every crossing (modulator_dead_time, demodulator_overlap,
demodulator_inside, demodulator_before_make, phase_complements, phase_margin, loop_broken,
startup), but one run. The startup bench at fs stops in ngspice 5.6 ns into its 20 ns VDL ramp
(node clk), while VDL is at about 0.37 V and the kit cells power up. With the VDL ramp at 100 ns,
300 ns or 1 us it runs at fs (t_ref 0, 0 and 1.33 us) but stops at sf instead, and 20 ns is the
ramp that runs at tt, slow, fast and sf (design failure notes, runs that stop in ngspice). This
case was listed in signoff/pending under crossings. The held-phase bench with 4 seeds gives the
raw offset's sigma 609 to 669 uV and the chopped residual -2.1 to +9.1 uV over the six
crossings (four seeds are too few for a three-sigma figure, and the stretch row's 2.3 mV is
printed only).

The crossings were run again at commit 4f4de54, with fc_core extracted and the start-up bench's
logic supply stepped up in 0.1 ns (design failure notes, entry 23). Dead time, overlap, phase
margin and loop gain are those of the table within 0.1 (fc_ls alone, and a loop that the core's
wiring does not move). The start-up bench now runs at fs (t_ref 0, 0 and 1.33 us) and at every
other crossing but sf, where it stops in ngspice 1.2 ns after EN falls for the 1 us enable
pulse (10.0012 us, node inp, step 6e-21 s); its three other runs end there. This case was listed
in signoff/pending under crossings until the third run. The held-phase bench with 4 seeds gives a static term with a
sigma of 2.3 to 2.8 uV (row static_term, at most 4 uV, met), a chopped residual of -8.1 to +3.1 uV,
and a raw offset whose three sigma over 4 seeds reaches 3.09 mV at ff with the slow passives, 2 of
the 12 figures over the stretch row's 3 mV (printed only). The extracted core's unit devices draw
their mismatch apart, so these four seeds are not the schematic's four.

The crossings were run a third time once fc_ctrl's subcircuit came from the flow's netlist
(`make crossings` started at commit 8e361a9; its held-phase part ran after the merge of commit
9997205, which moved the same held-phase run into benches/static.inc). The start-up bench now runs
at all six crossings, sf included (t_ref 0, 0 and 1.11 us there, at most 1.39 us anywhere). The
stability bench runs at five and stops at sf in the operating-point transient of its fifth case
(phase B held, VCM = VDD - 0.2 V), with every node nan and ngspice naming node inp. A small deck of
that case alone stops the same way. It runs with the hand-written controller, and it also runs
with the flow's netlist once any one of four changes is made to it (the hold buffer as a buf_1,
the flip-flop as a dfrbp_1, the input buffers or the output buffers left out), so this stop
follows the numerics of the controller's netlist, as the start-up bench's stop at sf did before.
The case was listed in signoff/pending as fatchop_sweeps:spec:phase_margin and loop_broken until the fourth run below. Dead time (15.2 to 28.4 ns), overlap
(0.56 to 0.91 ns), phase margin (82.8 to 87.6 deg at the five crossings that ran) and loop gain at
10 Hz (72.7 to 84.4 dB) meet their rows. The held-phase bench with 4 seeds gives a static term
with a sigma of 2.9 to 3.6 uV and a chopped residual of -8.4 to +5.3 uV.

The stability benches were run a fourth time at all six crossings once every bench took
trtol = 1 (`signoff sim` of stability and stability_notch, working tree of commit f6aa70f, fc_core
extracted; design failure notes, entry 44). Both run at every crossing, sf and ss with fast
passives included: phase margin 82.2 to 87.3 deg (82.2 to 86.4 at ss with fast passives, 82.9 to
86.6 at sf), loop gain at 10 Hz 72.7 to 84.4 dB, and the notch's loads 82.0 to 83.8 deg
(notch_phase_margin; 82.7 at sf and 82.0 at ss with fast passives). Every row met.

## Held-phase split of the offset (`make static`)

One transient per seed holds phase A, then phase B, then chops. Over the offset row's 20 seeds:

| corner | raw offset (uV) | static term (uV) | chopped residual (uV) | chopped less static (uV) |
|---|---|---|---|---|
| tt | -953 to +1070, sigma 573 | -6.1 to +7.3, sigma 3.8 | -8.6 to +10.2, sigma 5.2 | -2.5 to +2.9, sigma 1.5 |
| slow | -915 to +1104, sigma 568 | -7.9 to +6.4, sigma 3.9 | -11.2 to +9.2, sigma 5.5 | -3.3 to +4.3, sigma 2.0 |
| fast | -977 to +1031, sigma 573 | -5.9 to +7.6, sigma 3.7 | -6.8 to +11.5, sigma 4.9 | -0.9 to +3.9, sigma 1.4 |

The raw offset's three sigma is 1.7 mV (stretch row raw_offset, at most 3 mV) and the static
term's sigma 3.7 to 3.9 uV (stretch row static_term, at most 4 uV). The chopped residuals agree
with the offset bench of the whole run seed by seed to within 0.01 uV.

## Sequencing (`make sequencing`)

The controller runs on the kit's transistor cells, and the bench's logic cells share the
channel's VDL. Each case prints ENH's highest value and the supply current over the span in
which the channel must be off, and the averaged output error 30 us or more after the event.

| case | slow: ENH, current, error | fast: ENH, current, error |
|---|---|---|
| VDD first, VDL absent for 50 us | 0.6 nV, 0.029 uA, -0.086 mV | 0.11 uV, 0.018 uA, +0.027 mV |
| VDL removed for 20 us while enabled | 0.6 nV, 0.083 uA, -0.086 mV | 0.11 uV, 0.070 uA, +0.027 mV |
| EN low for 10 us while chopping | 2.8 nV, 0.132 uA, -0.089 mV | 0.12 uV, 0.188 uA, +0.027 mV |
| phase A held for 10 us, then chopping | -, -, -0.088 mV | -, -, +0.027 mV |

Every case meets its rows in sweeps/fatchop_sweeps.toml (sequencing_disabled at most 0.3 V,
sequencing_current at most 1 uA, sequencing_return within 6 mV) at both corners. The error is
the function row's measure, so each case returns to the function bench's figure at its corner
(-0.086 mV at slow, +0.027 mV at fast in the whole run).

These figures are from before fc_notch. Run again with fc_notch, fc_core extracted and every
bench at trtol = 1 (`signoff sim` of sequencing at slow and fast, working tree of commit f6aa70f
with RST_N and TM1 rising 0.9 us in, between clock edges; design failure notes, entry 44):

| case | slow: ENH, current, error | fast: ENH, current, error |
|---|---|---|
| VDD first, VDL absent for 50 us | 9.2 pV, 0.030 uA, -0.203 mV | 0.11 uV, 0.017 uA, -0.179 mV |
| VDL removed for 20 us while enabled | 49 pV, 0.086 uA, -0.203 mV | 0.11 uV, 0.077 uA, -0.179 mV |
| EN low for 10 us while chopping | 22 nV, 0.208 uA, -0.203 mV | 0.16 uV, 0.529 uA, -0.179 mV |
| phase A held for 10 us, then chopping | -, -, -0.203 mV | -, -, -0.179 mV |

Every case meets its rows at both corners, and each returns to the function bench's figure at
its corner (-0.203 mV at slow, -0.179 mV at fast in the whole CI run of commit f6aa70f). The
current while EN is low at fast, 0.529 uA, is above the supply bench's powered-down 0.402 uA
there: the sequencing bench averages from 5 to 9.9 us after EN falls, the supply bench from
50 us on in a run that starts with EN low; the difference has not been traced further.

Before, with fc_notch but ngspice's default trtol, the first case stopped in ngspice ("timestep
too small") as VDL rose, at fast (working tree of commit cbb94dc) and at both corners (commit
4b720c5). With trtol = 1 and RST_N and TM1 still ramped over the first 1 us, the first case ran
at slow and the other three stopped 8.5 ns after the clock edge at 0.5 us, where both crossed
their thresholds.

## Stop reproducers (`make stops`)

At the slow corner, 16 mismatch seeds each: the kit flip-flop clocked through a kit inverter from
a 5 ns edge stops at 8 of 16 seeds; from a 0.1 ns edge it runs all 16; the inverter alone runs
all 16; the whole channel powered up over 1 us runs all 16. `make stops` ends with an error
because the first of these stops, as it is meant to.

## Held-phase split with fc_core extracted (`make records`)

`make records` runs `make static` first: the same held-phase run over the offset row's 20 seeds at
each corner, with fc_core extracted, and the held-phase tester (model/tester.py) computing each
seed's terms. The runs were made with the benches of commit 3ebfca5, and every one of the 60 ran
through. `python3 -m model.records offset` writes each seed's terms to
build/records/offset_spread.csv.

| corner | raw offset (uV) | static term (uV) | chopped residual (uV) | chopped less static (uV) |
|---|---|---|---|---|
| tt | -1559 to +1275, sigma 791 | -6.4 to +7.7, sigma 3.4 | -7.6 to +6.9, sigma 4.4 | -3.7 to +3.4, sigma 1.6 |
| slow | -1517 to +1248, sigma 776 | -9.1 to +6.5, sigma 3.7 | -9.1 to +7.1, sigma 4.8 | -3.9 to +4.7, sigma 2.1 |
| fast | -1590 to +1290, sigma 795 | -5.1 to +8.8, sigma 3.4 | -6.4 to +8.6, sigma 4.2 | -3.1 to +2.8, sigma 1.3 |

The static term's sigma is 3.4 to 3.7 uV (stretch row static_term, at most 4 uV, met) and the raw
offset's three sigma about its mean is 2.52 to 2.59 mV (stretch row raw_offset, at most 3 mV, met).
The extracted core's unit devices draw their mismatch apart from the schematic's, so these seeds are
not those of the table above, and the raw offset's sigma is larger (791 against 573 uV at tt).

`make records` was run again at commit 89e46e4, after fc_ctrl's subcircuit came from the flow's
netlist. The mismatch of every seed is drawn over all the netlist's devices, so the seeds are not
those above. Every one of the 60 runs ran through, and each chopped residual equals the offset
row's figure for its seed in the whole CI run of commit c156feb.

| corner | raw offset (uV) | static term (uV) | chopped residual (uV) | chopped less static (uV) |
|---|---|---|---|---|
| tt | -792 to +899, sigma 486 | -3.7 to +5.6, sigma 2.6 | -7.2 to +4.9, sigma 3.5 | -4.1 to -0.6, sigma 1.1 |
| slow | -722 to +869, sigma 473 | -4.8 to +4.4, sigma 2.6 | -8.0 to +4.1, sigma 3.6 | -4.1 to +0.2, sigma 1.2 |
| fast | -851 to +913, sigma 488 | -3.4 to +6.1, sigma 2.6 | -6.3 to +5.9, sigma 3.5 | -3.5 to -0.2, sigma 1.0 |

The static term's sigma is 2.6 uV at each corner and the raw offset's three sigma is about 1.5 mV,
so both stretch rows are met with these draws as well.

## The model's linearity (`make records`)

The model bench's runs at each corner (fc_amp as a held follower, fc_fb at the working voltages of
a 10 mV input, the held-phase run, fc_core extracted) give the model's parameters. Then fc_fb is
swept over VD from -40 to +40 mV in 1 mV steps at each common mode of the gain row, and the model
solves the channel at each point with that point's RG and RF, so the record holds the rppd's
voltage coefficient. A0 and GBW come from the follower at VDD/2 at all three common modes, because
the follower's output can't sit 0.2 V from a rail. Points where OUT would come within 0.3 V of a
rail are left out. Each corner's record is build/records/linearity_CORNER.csv (VCM, VD, OUT, the
gain at the pins, RG, RF/RG and the deviation from a straight line at OUT). The runs were made at
commit 674334d with the model_records bench of sweeps/fatchop_sweeps.toml, and again at commit
89e46e4 with the same figures to the digits below; the datasheet's plot of the record is from that
second run.

| corner | gain at 0.2 V, VDD/2, VDD - 0.2 V (5 to 25 mV) | largest deviation from a line at OUT (uV) | VD kept (mV) |
|---|---|---|---|
| tt | 40.00006, 40.00006, 39.99993 | 0.40, 1.80, 0.40 | 3 to 40, -39 to 39, -40 to -3 |
| slow | 40.00012, 40.00012, 40.00000 | 0.41, 1.38, 0.41 | 3 to 40, -34 to 34, -40 to -3 |
| fast | 40.00003, 40.00003, 39.99991 | 0.40, 1.87, 0.40 | 3 to 40, -40 to 40, -40 to -3 |

With the amplifier's |A0| of 148 dB or more, the gain is set by RF/RG, which moves by about 2 ppm
over the range (38.99992 to 39.00008 at tt), so the nominal channel is linear to 2 uV at OUT. On
transistors the gain row spreads from 39.974 to 40.156 over its 10 seeds at the three corners (the
whole run in the README), and the model at nominal holds no mismatch.

## The output stage

`signoff sim sweeps/fatchop_sweeps.toml out_impedance --corner tt` at commit cbb94dc, fc_core
extracted: OUT's impedance with the loop closed, phase A held, NE high (OUTN tracking OUT and
carrying only its wire), from a 1 A AC current into OUT. The peak of |Z(OUT)| from 1 MHz to 1 GHz:

| load at OUT | peak of abs(Z(OUT)) | at |
|---|---|---|
| none (the notch's switches and OUTN's wire) | 789 Ohm | 133 MHz |
| 10 pF | 612 Ohm | 12.6 MHz |
| 30 pF | 501 Ohm | 6.3 MHz |

The main loop's crossover lies near 0.1 MHz, well below each peak. The notch mode's offset run
by the trapezoidal rule (bench notch_fine, OUT late in each half period) has not been run yet.

## The notch mode (`make notch_sweeps`)

`make notch_sweeps` at commit 6567955 (the circuits and benches of the whole CI run in the
README), `signoff sim` with fc_core extracted and the other blocks from their netlists. The notch rows at the six crossings of `make crossings`:

| crossing | notch_wake (us) | notch_function (mV) | notch_phase_margin (deg) | priming load, phase margin (deg) | notch_offset, 4 seeds (uV) | notch_ripple, 4 seeds (mVpp) |
|---|---|---|---|---|---|---|
| slow, 3.6 V | 16.5 | -0.289 | 84.19 | 84.15 | -9.9 to -2.2 | 0.156 to 0.209 |
| fast, 3.0 V | 16.5 | -0.136 | 82.94 | 82.89 | -6.7 to +4.5 | 0.172 to 0.409 |
| sf, -40 C | 12.5 | -0.138 | stops in ngspice (phase B 83.37) | 83.32 | -6.6 to +1.3 | 0.160 to 0.290 |
| fs, 85 C | 16.5 | -0.219 | 83.90 | 83.85 | -8.3 to +2.3 | 0.157 to 0.251 |
| ss, fast passives | 12.5 | -0.243 | stops in ngspice (phase B 82.74) | 82.69 | -8.4 to +1.1 | 0.149 to 0.525 |
| ff, slow passives | 16.5 | -0.166 | 84.39 | 84.35 | -7.1 to +1.5 | 0.186 to 0.232 |

Every notch row that gave a figure is met at every crossing, with ten chop periods in each wake
run and two in each seed's window. The notch's stability bench stops in ngspice's
operating-point transient ("timestep too small") in phase A at the two crossings at -40 C with
VDL at 1.08 V, sf and ss with fast passives, so notch_phase_margin has no figure there, while
phase B gives 83.37 and 82.74 deg. The direct mode's stability
bench at sf, run again at the same commit, stops in phase A at VDD/2 and VDD - 0.2 V, and its
other four cases give 83.4 to 87.0 deg. At ss with fast passives it stops in phase A at
VDD - 0.2 V, and its other five cases give 82.8 to 86.8 deg. With trtol = 1 both benches run
at every crossing (section Crossings, fourth run). The priming bench (stability_priming, the loop with all four capacitors on
OUTN while it tracks) runs at both and gives 83.3 and 82.7 deg, and the notch's bench runs at tt,
slow and fast in CI (83.7, 84.3 and 82.8 deg).

The same target's runs at tt, slow and fast, at the same commit:

fc_notch alone (bench notch_alone: an ideal 40 mVpp ripple of 1.1 us segments at OUT, the lines
from kit cells, 10 pF at OUTN), mean of OUTN less OUT's mean and OUTN's peak-to-peak over two
periods 50 us after the release:

| corner | OUTN less OUT (uV) | OUTN peak-to-peak (mVpp) |
|---|---|---|
| tt | -13 | 0.160 |
| slow | -4 | 0.127 |
| fast | -26 | 0.192 |

OUTN into a converter that resets its 10 pF to VCM once a period (bench notch_reset_adc, design
review N5; the converter opens from OUTN and is reset for 100 ns at a chop edge, and reads V(ADC)
as it opens), VD = 10 mV, the mean of the last two readings:

| corner | reading above VCM (mV) | error at the pins (mV) |
|---|---|---|
| tt | 226.2 | -113.2 |
| slow | 235.9 | -107.5 |
| fast | 215.2 | -119.5 |

The reading is about a third low, as the review's charge sharing gives (20 pF of bank against
the converter's 10 pF), so such a converter takes OUT and averages whole chop periods.
