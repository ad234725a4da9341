# fatchop datasheet

fatchop is a chopper-stabilized readout channel for a resistive pressure-sensor bridge, made as
IP on IHP SG13G2. It amplifies the bridge's differential voltage by 40 at its pins with a residual
input offset under 50 uV and no trim, and is ready within 40 us of leaving power-down, so a
sensor chip can keep it off between conversions. One op-amp runs in a non-inverting gain of 40
whose feedback network returns to the bridge's INN. The amplifier is chopped at 250 kHz at the
folded cascode's low-impedance nodes: the modulator sits at the input pairs, the demodulators sit
between the active loads and the cascodes, and the Miller capacitors, which return to the cascode
sources, filter the chopped offset into a small triangle at the output. The analog blocks use
sg13_hv MOS, the kit's rppd resistors and cmim capacitors on a 3.0 to 3.6 V supply. The chop
controller is synthesised from SystemVerilog into sg13g2 standard cells on a 1.2 V logic supply.

![fc_core layout](fc_core_layout.png)

The drawn input core (modulator and both input pairs, 55.1 x 95.2 um) is shown above. The other
blocks are delivered as SPICE netlists.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V analog supply and ground |
| VDL | supply | 1.2 V logic supply of the chop controller |
| INP | input | bridge output, the op-amp's non-inverting input |
| INN | input | bridge output, the bottom of the gain network |
| OUT | output | channel output, drives the 10 pF ADC input |
| OUTF | input | top of the gain network, tied to OUT at the pin |
| CLK | input | 500 kHz clock at VDL levels |
| RST_N | input | reset, active low |
| EN | input | enable, low for power-down |
| TM1, TM0 | input | test mode: 00 and 11 chop, 01 holds phase A, 10 holds phase B |
| NE | input | notch mode at VDL levels: high runs the SC notch, low is the direct mode |
| OUTN | output | notch mode output, passive: OUT with the chop ripple removed, for a capacitive input that keeps its charge; joined to OUT while the notch tracks |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDL | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| CLK frequency | | 500 | | kHz |
| drive of CLK and the logic inputs (EN, RST_N, TM1, TM0, NE), a standard cell on VDL | sg13g2_buf_1 | | | cell |
| bridge arm resistance (5 kOhm full bridge) | | 5 | | kOhm |
| bridge common mode VCM | 0.2 | | VDD - 0.2 | V |
| differential input at the pins, output 0.3 V from the rails | | | (VDD - 0.6 V)/40 | V |
| load capacitance at OUT (direct mode) or at OUTN (notch mode) | | 10 | | pF |

## Transfer function

The gain at the pins is set by one rppd unit, RF = 39 RG with RG = 15 kOhm:

    V(OUT) - V(INN) = 40 (V(INP) - V(INN) + Vos)

The bridge's own 2.5 kOhm Thevenin resistance on each side divides the signal on the way in,
because RG returns to INN. For a 5 kOhm bridge whose open-circuit output is VD at common mode VCM,
the gain from VD to OUT is

    Gb = 1/2 + (RF/RG) RG/(RG + 2.5 kOhm) = 33.93

so a 10 mV bridge signal gives about 339 mV at OUT above VCM. Offsets in this datasheet are
given in bridge volts, as the output error divided by Gb. An offset at the amplifier's input
moves OUT by 1 + RF/(RG + 2.5 kOhm) = 34.4 times itself, so in bridge volts it reads about 1.01
times larger.

## Integration

**Clock.** CLK takes a 500 kHz square wave at VDL levels. The controller divides it by two, so
each chop phase lasts one clock period (2 us) and the chop period is 4 us. The controller's
output follows the clock's rising edge with a duty error under 0.06 ns at every corner (bench
ctrl_edges, the flow's netlist), and the level shifters key every event of a chop edge on one
transition, so the clock's own duty cycle does not matter to the chop. The notch mode takes its
quarter-period samples at the clock's falling edges, so there the clock should be within a few
percent of 50 % duty: a sample moved by d from the quarter point moves by d times the ripple's
slope there. CLK and the logic inputs (EN, RST_N, TM1, TM0, NE) are driven by standard cells, as
the controller's timing assumes (sg13g2_buf_1 or stronger). A clock with slow edges, as through
an RC-limited line, stops the divider at the fast corner.

**Logic supply.** VDL feeds only the controller. A detector in the level shifters holds the
channel in power-down while VDL is absent, whatever EN does, so VDD and VDL can come up in either
order. With VDL absent the channel draws 0.071 uA at fast, EN high or low (the Results), against
the 0.402 uA with EN low and VDL present. No input should be driven above a supply that is still rising, and the bridge should
be excited from VDD (ratiometric) or come up after it.

**Power-down and wake.** With EN low the bias, the input tails and the output pair are off, OUT is
high-impedance and the switches are static. The channel then draws under 1 uA from VDD and VDL
together, with the clock running. After EN rises the reference starts within about 1.3 us, and the
chop-averaged output is within 0.1 % of its final value in under 40 us (about 10 to 14 us in the
runs below). RST_N low, or EN low, clears the controller asynchronously.

**Reading the output.** OUT carries the signal plus a chop-frequency triangle whose size follows
the amplifier's raw offset (about 50 times it, a few mV to tens of mV peak-to-peak). The ADC must
average over whole chop periods (4 us, or a multiple), as every figure below does. A conversion
aligned to the chop clock's rising edges sees the residual offset alone.

**Notch mode.** With NE high an SC notch (fc_notch) takes the chop ripple off the signal and
gives it at OUTN; the converter's 10 pF then goes on OUTN, and OUT carries the notch's sampling
path: one Cs of 10 pF through three series switches while a capacitor samples, none for a few ns
at each NQ_L and NB_L edge, where one path opens before the next closes, and OUTN's 10 pF through
the tracking switch while the notch tracks or primes. Two banks of two
cmim capacitors Cs = 10 pF take turns. While a bank samples, its A capacitor follows OUT until
the middle of phase A and its B capacitor until the middle of phase B, a quarter period from the
chop edges (the controller takes these instants from the clock's falling edges); while it holds,
both join OUTN once a period. The chop ripple, made of exponential segments that are odd over a
half period, leaves the mean of an A and the next B sample, so OUTN carries the period's mean:
each share moves OUTN by (1 - k) of its distance to that mean, k = CL/(2 Cs + CL) = 1/3 with
CL = 10 pF. The four capacitors take 4 x 81.6 x 81.6 um = 26,600 um2 of cmim. After EN rises,
or NE rises, or a held phase ends, the controller keeps NS_L low for a whole chop period (OUTN
joined to OUT, both banks open) and releases it at a quarter point; the first period after that
primes, all four capacitors joined to OUTN while it still tracks OUT, and then the banks take
turns. OUTN is within 0.1 % of its final value, sample by sample, 20.5, 24.5 and 20.5 us after
EN rises at tt, slow and fast (results below). The capacitors keep whatever charge
power-down left on them, and they join OUTN, and through the tracking switch OUT, at the release:
at tt OUTN falls by about 0.98 V, OUT moves by at most 0.33 V below its level (0.34 V above VCM
at VD = 10 mV) and is within 5 mV of it again 0.41 us after the release (signoff sim of notch_wake
at tt, commit 4b720c5). Priming keeps that charge out of the samples. The output pair's gates
are damped (fc_out: 4 pF and 2 kOhm from each gate to its source rail), so the output stage's
inner loop settles with any of these loads, none included: after an empty Cs joins OUT at the
end of a gap, OUT's ringing from 0.1 to 0.2 us is 0.061 to 0.194 % of that in the first 0.1 us
over five mismatch draws at each of tt, slow and fast (notch_gap, steps of 0.05 ns, results
below). A held
phase or NE low stops the notch at once: OUTN tracks OUT, so the tester reads the same held
outputs at OUTN as at OUT. Changing TM1 and TM0 together passes through a held code for an
instant; a held code that no falling clock edge sees leaves the notch running.

OUTN is passive. It suits a capacitive input that keeps its charge between samples: a converter
with its own input buffer, a continuous-time modulator, a gate. A sampling converter that resets
its capacitor before each acquisition takes charge from the holding bank: a 10 pF input reset to
VCM once a period reads 226 mV above VCM against 339 mV at VD = 10 mV at tt, 113 mV low (bench
notch_reset_adc outside CI; -107 and -120 mV at slow and fast). Such a converter takes OUT and
averages whole chop periods, as in the direct mode.

**Test mode.** TM1 TM0 = 01 holds phase A and 10 holds phase B, with EN high. Each held output is
the signal plus or minus the raw offset. For a test at VD = 0, the raw offset is
(<V_A> - <V_B>)/(2 Gb) and the unchopped part of the residual is ((<V_A> + <V_B>)/2 - VCM)/Gb;
model/tester.py computes both from the held records and checks that each record holds the phase it
is labelled with.

## Results

The figures come from one whole sign-off, `.ci/run` on a clean clone of commit fa1a216 (`signoff
run` of signoff/fatchop.toml and signoff/fatchop_core.toml, 2026-12-27), which met every row and
planted fault of both and ended SIGNOFF PASS. The curves below were drawn from the same run, but the
model's gain record, from `make records` at commit 6567955. Mismatch rows run 20 seeds (offset at
the three common modes, notch offset) or 10 seeds (gain) at each corner with fixed seeds, and give
the range over the seeds. The netlist column says what was simulated. The direct mode's figures are
taken at OUT with the converter's 10 pF there (NE low), the notch mode's at OUTN with the 10 pF at
OUTN (NE high).

| parameter | condition | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|---|
| residual input offset, VCM = VDD/2 | VD = 0, chopping, 20 seeds, bridge volts (the limit holds for VCM from 0.2 V to VDD - 0.2 V, rows below) | within 50 uV | -4.2 to +6.5 uV | -5.1 to +5.8 uV | -3.8 to +7.3 uV | extracted |
| residual input offset, VCM = 0.2 V | intercept of settled 5 and 25 mV levels at the pins, chopping, 20 seeds | within 50 uV | -24.2 to +13.9 uV | -21.6 to +11.7 uV | -34.6 to +6.4 uV | extracted |
| residual input offset, VCM = VDD - 0.2 V | intercept of settled -25 and -5 mV levels at the pins, chopping, 20 seeds | within 50 uV | +11.0 to +25.9 uV | +6.1 to +21.6 uV | +20.5 to +38.7 uV | extracted |
| gain at the pins | 5 to 25 mV, VCM 0.2 V, VDD/2, VDD - 0.2 V, 10 seeds | 40 within 1 % | 39.937 to 40.063 | 39.932 to 40.065 | 39.935 to 40.062 | extracted |
| main function, output error at the pins | VD = 10 mV, VCM = VDD/2 | within 6 mV | +0.061 mV | +0.032 mV | +0.079 mV | extracted |
| wake-up to 0.1 % | VD = 10 mV, from EN rising | at most 40 us | 13.5 us | 13.5 us | 9.5 us | extracted |
| reference start-up | 10 us and 2 ms VDD ramps, 1 us enable pulse | at most 40 us | 0, 0, 1.27 us | 0, 0, 1.32 us | 0, 0, 1.20 us | extracted |
| amplifier's input noise at 1 MHz | follower, choppers held in A and B (.noise estimate) | at most 30 nV/rtHz | 22.0 | 20.9 | 22.4 | extracted |
| channel's in-band thermal floor | amplifier, RG and RF/40 at the pins (.noise estimate) | at most 30 nV/rtHz | 26.3 | 24.7 | 27.2 | model |
| 0.1 to 10 Hz noise at the pins | chopped (.noise estimate) | | 0.085 uVrms | 0.080 uVrms | 0.088 uVrms | model |
| loop phase margin | choppers held in A and B, three common modes | at least 60 deg | 82.8 to 86.8 | 83.4 to 87.0 | 81.9 to 86.5 | extracted |
| loop crossover | the same six points | | 58 to 130 kHz | 51 to 109 kHz | 71 to 162 kHz | extracted |
| supply current, enabled | VDD and VDL, chopping | at most 400 uA at tt | 238.9 uA | | 324.7 uA | extracted |
| supply current, powered down | EN low, clock running | at most 1 uA at fast | 0.088 uA | | 0.402 uA | extracted |
| output ripple at OUT (stretch) | VD = 0, 20 seeds | at most 50 mVpp at tt | 10.7 to 71.5 mVpp | | | extracted |
| model against transistors | <V(OUT)> - VCM at VD = 10 mV | within 0.5 % | -0.029 % | -0.038 % | -0.028 % | model and extracted |
| notch mode: ripple at OUTN | VD = 0, 20 seeds, two periods | at most 5 mVpp at tt | 0.157 to 0.266 mVpp | 0.131 to 0.174 mVpp | 0.185 to 0.421 mVpp | extracted |
| notch mode: residual offset at OUTN | VD = 0, VCM = VDD/2, 20 seeds, bridge volts | within 50 uV | -7.0 to +3.0 uV | -8.1 to +2.3 uV | -5.5 to +5.6 uV | extracted |
| notch mode: wake-up at OUTN to 0.1 % | VD = 10 mV, from EN rising | at most 40 us | 20.5 us | 24.5 us | 20.5 us | extracted |
| notch mode: output error at OUTN | VD = 10 mV, VCM = VDD/2 | within 6 mV | -0.080 mV | -0.118 mV | -0.034 mV | extracted |
| notch mode: loop phase margin | notch's loads, held phases, VCM = VDD/2 | at least 60 deg | 82.6 deg | 83.2 deg | 81.6 deg | extracted |
| notch mode: ripple at OUT | VD = 0, 20 seeds, the notch's capacitors on OUT | | 18.7 to 79.0 mVpp | 16.3 to 68.6 mVpp | 19.0 to 88.8 mVpp | extracted |
| notch mode: output stage's ringing at a sampling edge | phase A held, an empty Cs joining OUT after the gap, 5 draws | at most 10 % | 0.061 to 0.080 % | 0.098 to 0.144 % | 0.178 to 0.194 % | extracted |
| supply current, powered down, VDL absent | VDD up, VDL at 0 V, EN high or low, clock and inputs from cells on their own 1.2 V | at most 1 uA at fast | | | 0.071 uA | extracted |

The fast corner's enabled current and the typical powered-down current are from the same supply
bench and are not rows of the specification. The residual offset's stretch target of 10 uV at VDD/2
is met at every seed, and the ripple's stretch target of 50 mVpp is missed at 2 of the 20 seeds at
tt in the direct mode. The notch mode holds the ripple at OUTN under 0.45 mVpp at every seed. The
amplifier's own parameters, as the model bench measured them at each corner (nominal, no mismatch),
were as follows.

| parameter | tt | slow | fast | netlist |
|---|---|---|---|---|
| unity-gain bandwidth of the held amplifier | 4.5 MHz | 3.8 MHz | 5.5 MHz | extracted |
| white input noise, held, and its 1/f corner | 21.2 nV/rtHz, 7.3 kHz | 20.1 nV/rtHz, 6.3 kHz | 21.8 nV/rtHz, 8.1 kHz | extracted |
| RF/RG, and RG | 39.0000, 15.03 kOhm | 39.0000, 16.37 kOhm | 39.0000, 13.68 kOhm | schematic |
| raw offset, static term, chopped residual | -0.33, -0.13, -2.00 uV | -2.16, -2.18, -2.91 uV | -0.02, +0.58, -0.97 uV | extracted |
| input bias current while chopping, IP and IM | 0.069, -0.081 nA | 0.062, -0.064 nA | 0.077, -0.094 nA | extracted |

The input bias currents fell with the modulator's switches. At 1 um they were 0.191 and
-0.245 nA at tt (the whole CI run of commit f6aa70f).

The held amplifier's open-loop gain, with its loop broken between OUT and IM and OUT loaded by the
network, is 138.8 dB at tt, 139.6 dB at slow and 134.7 dB at fast (model bench), so the gain error
at the pins is set by the network; times the network's feedback factor it gives the loop gain at
10 Hz that the stability bench measures through its probe, 82.3, 80.8 and 84.1 dB, within 0.01 dB.

The controller, through the kit's OpenROAD flow (scripts/flow.sh, in the same run), has no
routing violation and a setup slack of 18.7 ns (slow) and 19.4 ns (fast) and a hold slack of
0.39 ns (slow) and 0.11 ns (fast), with a 5 % derate. Its self-checking testbench and reset test
report no failure and no unknown output, on the RTL and on the flow's gates.

## Curves

Each curve is drawn by scripts/datasheet_plots.py from the run folders of the whole sign-off
above (the noise spectrum from the model bench's run at tt), and the model's gain record from
`make records`.

![gain against common mode](gain_vs_cm.png)

The gain at the pins of every gain seed at each common mode. The spread comes from the mismatch
of the rppd units of RF and RG, and the three common modes of each seed lie within 0.02 of each
other.

![offset over seeds](offset_seeds.png)

The residual offset of each of the 20 seeds at each corner. The dotted lines are the stretch
target of 10 uV and the dashed ones the 50 uV limit.

![offset against common mode](offset_vs_cm.png)

The residual offset of each seed at the two ends of the bridge's common-mode range (the
offset_cm bench, read as the intercept of two settled levels) and at VDD/2 (the offset bench,
VD = 0). At the ends one input pair conducts alone and only one device of each modulator switch
carries channel charge, so the offset spreads more there. The dashed lines are the 50 uV limit.

![wake-up](wake.png)

The output after EN rises at each corner, and below it each chop period's mean against the final
signal. The dashed lines are the 0.1 % band and the vertical line is the 40 us limit.

![notch ripple](notch_ripple.png)

The notch mode's ripple over the 20 seeds at tt, peak-to-peak over two chop periods at OUT
(which carries the notch's capacitors) and at OUTN (with the converter's 10 pF), from the notch
bench. The dashed line is the notch_ripple limit of 5 mVpp.

![notch wake-up](notch_wake.png)

OUT (faint) and OUTN after EN rises in the notch mode at each corner, and below it OUTN against
its final signal. OUTN tracks OUT for the first chop period after EN rises, the notch primes for
the next, and then the banks take turns, so OUTN settles in steps of one period.

![loop gain](loop_gain.png)

The channel's loop gain at tt through the stability bench's probe, at the three common modes in
each held phase.

![noise](noise.png)

The held amplifier's input noise at tt, its fit and the baseband density that the model takes
once the chop has moved the 1/f part to the odd harmonics of 250 kHz.

![model gain](model_gain.png)

The model's gain at the pins over the bridge input at each common mode and corner (`make records`
at commit 6567955, the model's parameters from its runs with fc_core extracted). Points where OUT would come within 0.3 V of a rail are left out.

## Verification

Every figure comes from ngspice with the kit's models. A figure marked **extracted** comes from
a run in which fc_core is simulated from its extraction (Magic, capacitance only, from the GDS of
layout/fc_core.py) and the other blocks from their SPICE netlists with junction areas and
estimated wire loads. **schematic** marks a block simulated from its netlist alone (fc_fb's
ratio). Figures marked **model** come from the Python model in model/, whose
parameters are measured by block simulations at the same corner. The corners are tt (3.3 V,
27 C, VDL 1.2 V), slow (ss, 3.0 V, -40 C, slow resistors and capacitors, VDL 1.08 V) and fast
(ff, 3.6 V, 85 C, fast resistors and capacitors, VDL 1.32 V). ngspice has no periodic noise
analysis and its devices are silent in transient, so every noise figure is a .noise estimate with
the choppers held. The sign-off, its benches and the runs outside it are described in the README.
