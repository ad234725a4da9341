* fatchop startup: the self-biased reference leaves its zero-current state
* The reference current is read as V(SR) over the nominal 22 kOhm of RREF. The clock is
* stopped, because a 2 ms run with it running would take an hour.
.include ../analog/fatchop.spice
.include setup.inc
* ramp 1: VDD from 0 over tr from 1 us (else in 20 ns); pulse 1: EN low from 10 to 11 us
* VDL, and with it every logic input, steps up in 0.1 ns at 20 ns in every run: the supply ramp
* under test is VDD's, and a logic supply that crawls up stops ngspice while the kit cells'
* devices are all below threshold (at sf, -40 C, in 20 ns; with fc_core extracted at slow, 10.8 ns
* into a 20 ns ramp, in TM1's input buffer).
.param ramp = 0 tr = 10u pulse = 0
.param enlow = {pulse == 1 ? 0 : vdl}
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 0
Vvdd vdd 0 PWL(0 0 {ramp == 1 ? 1u : 20n} 0 {ramp == 1 ? 1u + tr : 40n} {vdd})
Vvdl vdl 0 PWL(0 0 19.9n 0 20n {vdl})
Vvdlb vdlb 0 PWL(0 0 19.9n 0 20n {vdl})
Vck  ck_s  0 0
Vrst rst_s 0 PWL(0 0 19.9n 0 20n {vdl})
Vtm1 tm1_s 0 PWL(0 0 19.9n 0 20n {vdl})
Vtm0 tm0_s 0 0
Ven  en_s  0 PWL(0 0 19.9n 0 20n {vdl} 10u {vdl} 10.0001u {enlow} 11u {enlow} 11.0001u {vdl})
Vtie outf out 0
.save v(vdd) v(en) v(xdut.xamp.xbias.sr)
.control
set wr_singlescale
set wr_vecnames
tran 5n 20u uic
let iref = v(xdut.xamp.xbias.sr)/22e3
wrdata startup_ref.dat iref
alterparam ramp = 1
reset
tran 5n 51u uic
let iref = v(xdut.xamp.xbias.sr)/22e3
wrdata startup_r10u.dat iref v(vdd)
alterparam tr = 2m
reset
tran 100n 2.041m uic
let iref = v(xdut.xamp.xbias.sr)/22e3
wrdata startup_r2m.dat iref v(vdd)
alterparam ramp = 0
alterparam tr = 10u
alterparam pulse = 1
reset
tran 5n 40u uic
let iref = v(xdut.xamp.xbias.sr)/22e3
wrdata startup_pulse.dat iref v(en)
.endc
.end
