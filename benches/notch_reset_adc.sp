* fatchop notch_reset_adc: OUTN into a sampling converter that resets its 10 pF to VCM once a period
* Outside CI (design review N5). OUTN is passive: a converter input that is reset before each
* acquisition takes its charge from the holding bank. Here the converter's only load on OUTN is
* its 10 pF, which is opened from OUTN and reset to VCM for 100 ns once a chop period, at a rising
* CLK edge (a chop edge, a quarter period from the bank shares at the falling edges), then
* acquires for the rest of the period; its reading is V(ADC) as it opens. The error is the
* function bench's, with the readings for OUT.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param chop_start = 5u t_stop = 50u t_max = 20n
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 2
Ven  en_s  0 {vdl}
Vtie outf out 0
* the converter: acquisition switch, reset switch, 10 pF
.model adcsw sw vt = 0.5 vh = 0.1 ron = 100 roff = 1e12
Vadcacq acq 0 PULSE(1 0 {chop_start + 0.5u + 1u} 1n 1n 100n 4u)
Vadcrst adcrst 0 PULSE(0 1 {chop_start + 0.5u + 1u + 5n} 1n 1n 90n 4u)
Sacq outn adc acq 0 adcsw
Srst adc vcm adcrst 0 adcsw
Cadc adc 0 10p
.csparam t_stop_deck = {t_stop}
.csparam t_max_deck = {t_max}
.save v(out) v(outn) v(adc) v(acq) v(vcm) v(inp) v(inn) v(xdut.xamp.pha)
.control
set wr_singlescale
set wr_vecnames
tran $&t_max_deck $&t_stop_deck uic
let pha = v(xdut.xamp.pha)
wrdata notch_reset_adc.dat v(out) v(outn) v(adc) v(acq) v(vcm) v(inp) v(inn) pha
.endc
.end
