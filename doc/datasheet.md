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
| OUT | output | channel output, for an ADC input of up to 10 pF |
| OUTF | input | top of the gain network, tied to OUT at the pin |
| CLK | input | 500 kHz clock at VDL levels |
| RST_N | input | reset, active low |
| EN | input | enable, low for power-down |
| TM1, TM0 | input | test mode: 00 and 11 chop, 01 holds phase A, 10 holds phase B |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDL | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| CLK frequency | | 500 | | kHz |
| bridge arm resistance (5 kOhm full bridge) | | 5 | | kOhm |
| bridge common mode VCM | 0.2 | | VDD - 0.2 | V |
| differential input at the pins, output 0.3 V from the rails | | | (VDD - 0.6 V)/40 | V |
| load capacitance at OUT | | 10 | | pF |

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
each chop phase lasts one clock period (2 us) and the chop period is 4 us. Both edges of the
controller's output take one path of cells, and the level shifters key every event of a chop
edge on one transition, so the clock's own duty cycle does not matter.

**Logic supply.** VDL feeds only the controller. A detector in the level shifters holds the
channel in power-down while VDL is absent, whatever EN does, so VDD and VDL can come up in either
order. No input should be driven above a supply that is still rising, and the bridge should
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

**Test mode.** TM1 TM0 = 01 holds phase A and 10 holds phase B, with EN high. Each held output is
the signal plus or minus the raw offset. For a test at VD = 0, the raw offset is
(<V_A> - <V_B>)/(2 Gb) and the unchopped part of the residual is ((<V_A> + <V_B>)/2 - VCM)/Gb;
model/tester.py computes both from the held records and checks that each record holds the phase it
is labelled with.

## Results

RESULTS_TABLE

## Curves

CURVES

## Verification

Every figure comes from ngspice with the kit's models. fc_core is simulated from its extraction
(Magic, capacitance only, from the GDS of layout/fc_core.py), marked **extracted**. The other
blocks are simulated from their SPICE netlists with junction areas and estimated wire loads,
marked **schematic**. Figures marked **model** come from the Python model in model/, whose
parameters are measured by block simulations at the same corner. The corners are tt (3.3 V,
27 C, VDL 1.2 V), slow (ss, 3.0 V, -40 C, slow resistors and capacitors, VDL 1.08 V) and fast
(ff, 3.6 V, 85 C, fast resistors and capacitors, VDL 1.32 V). ngspice has no periodic noise
analysis and its devices are silent in transient, so every noise figure is a .noise estimate with
the choppers held. The sign-off, its benches and the runs outside it are described in the README.
