* fatchop startup: the self-biased reference leaves its zero-current state
* The reference current is read as V(SR) over the nominal 22 kOhm of RREF (the beta multiplier's
* degeneration, fc_bias). Four runs, each from all nodes at 0 (uic) with VDL ramped in the first
* 1 us, EN high but in the pulse run:
*   ref    VDD ramped in 1 us, 20 us long: the conducting reference, whose last value is the
*          final current that the others are timed against (benches/chopavg.py refuses one
*          under 1 uA);
*   r10u   VDD ramped from 0 over 10 us (from 1 us);  r2m   over 2 ms;
*   pulse  VDD ramped in 1 us, EN low for 1 us (10 to 11 us).
* chopavg prints startup.t_ref_us three times (r10u, r2m, pulse): from the end of the ramp or EN's
* rise to the last entry of the current into 10 % of final; 0 if it never left; inf if it ends
* outside. The clock is stopped and phase B held (the reference does not see the clock; a 2 ms
* run with the clock running would take an hour).
.include ../analog/fatchop.spice
.include setup.inc
* ramp 1: VDD from 0 over tr from 1 us (else over 1 us); pulse 1: EN low from 10 to 11 us
.param ramp = 0 tr = 10u pulse = 0
.param enlow = {pulse == 1 ? 0 : vdl}
.param vcm = {vdd/2} vd = 10m rinp = 2.5k
Vvdd vdd 0 PWL(0 0 {ramp == 1 ? 1u + tr : 1u} {vdd})
Vvdl vdl 0 PWL(0 0 1u {vdl})
Vvdlb vdlb 0 PWL(0 0 1u {vdl})
Vck  ck_s  0 0
Vrst rst_s 0 PWL(0 0 1u {vdl})
Vtm1 tm1_s 0 {vdl}
Vtm0 tm0_s 0 0
Ven  en_s  0 PWL(0 {vdl} 10u {vdl} 10.0001u {enlow} 11u {enlow} 11.0001u {vdl})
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
