* The held amplifier as a unity-gain follower into 10 pF and the network's resistance r_network,
* input at vcm_follower, phase A then phase B: its loop gain with the loop broken between OUT and
* IM, and its input-referred .noise. The noise terms of every device, integrated over the sweep, go
* to the log, where the model's bench checks that none is negative or nan.
* Vp injects a voltage between OUT and IM, so T = -V(OUT)/V(IM) is the open-loop gain. The
* closed-loop gain H would not do: the input's common mode follows the output, and a common-mode
* gain near 1 (0.988 at tt) makes H/(1 - H) overstate A0 by 1/(1 - Acm), or turn it negative.
* Tian's current injection is left out, because IM is a gate: its correction was under 2e-7
* below 10 Hz at tt. The network's load lowers A0 by about 2.4 dB at tt, as in the channel.
.include logic_static.inc
.include sources.inc
.param phase = 1
.param ctrl_cosim = 2 lines_notch = 0 lines_phase = {phase}
Een  en_s  0 enable_on 0 {vdl}
Etm1 tm1_s 0 supply_on 0 {phase == 2 ? vdl : 0}
Etm0 tm0_s 0 supply_on 0 {phase == 1 ? vdl : 0}
Vin  ip ip_dc DC 0 AC 1
Ein  ip_dc 0 supply_on 0 {vcm_follower}
Xamp vdd 0 vdl ip im out outn clk rst_n en tm1 tm0 ne fc_amp
Vp   im out DC 0 AC 0
Rnet out vnet {r_network} noisy=0
Enet vnet 0 supply_on 0 {vcm_follower}
Vne ne_s 0 0
Cl out 0 10p
.include optran.inc
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
* operating point from a transient (optran.inc)
optran 0 0 0 2n 15u 1u

* phase A
alter @vin[acmag] = 0
alter @vp[acmag] = 1
ac dec 5 0.1 10meg
let loop = -v(out)/v(im)
let t_re = real(loop)
let t_im = imag(loop)
wrdata loop_a.dat t_re t_im
alter @vp[acmag] = 0
alter @vin[acmag] = 1
noise v(out) vin dec 5 0.1 10meg 1
setplot noise1
wrdata noise_a.dat inoise_spectrum onoise_spectrum
setplot noise2
echo "noise terms of phase a"
print all

* phase B
alterparam phase = 2
reset
alter @vin[acmag] = 0
alter @vp[acmag] = 1
ac dec 5 0.1 10meg
let loop = -v(out)/v(im)
let t_re = real(loop)
let t_im = imag(loop)
wrdata loop_b.dat t_re t_im
alter @vp[acmag] = 0
alter @vin[acmag] = 1
noise v(out) vin dec 5 0.1 10meg 1
setplot noise3
wrdata noise_b.dat inoise_spectrum onoise_spectrum
setplot noise4
echo "noise terms of phase b"
print all
.endc
