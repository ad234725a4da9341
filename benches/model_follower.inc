* The held amplifier as a unity-gain follower into 10 pF, input at vcm_follower: its closed-loop
* gain H (the model takes A = H/(1 - H)) and its input-referred .noise, phase A then phase B.
* The noise terms of every device, integrated over the sweep, go to the log, where the model's
* bench checks that none is negative or nan. 16 digits, because 1 - H is about 1e-9 at 0.1 Hz.
.include logic_static.inc
.include sources.inc
.param phase = 1
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 {phase == 2 ? vdl : 0}
Vtm0 tm0_s 0 {phase == 1 ? vdl : 0}
Vin  ip 0 DC {vcm_follower} AC 1
Xamp vdd 0 vdl ip out out clk rst_n en tm1 tm0 fc_amp
Cl out 0 10p
.include optran.inc
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u

* phase A
ac dec 5 0.1 10meg
let h_re = real(v(out))
let h_im = imag(v(out))
wrdata follower_a.dat h_re h_im
noise v(out) vin dec 5 0.1 10meg 1
setplot noise1
wrdata noise_a.dat inoise_spectrum onoise_spectrum
setplot noise2
echo "noise terms of phase a"
print all

* phase B
alterparam phase = 2
reset
ac dec 5 0.1 10meg
let h_re = real(v(out))
let h_im = imag(v(out))
wrdata follower_b.dat h_re h_im
noise v(out) vin dec 5 0.1 10meg 1
setplot noise3
wrdata noise_b.dat inoise_spectrum onoise_spectrum
setplot noise4
echo "noise terms of phase b"
print all
.endc
