* The gain network fc_fb alone at the channel's working voltages, for bridge input vd_net at
* common mode vcm_net: OUTF at VCM + Gb VD and INN through the bridge's 2.5 kOhm arm, so FB
* sits where the loop holds it. RG and RF from the operating point (rppd has a voltage
* coefficient), the network's noise at FB (its noise referred to the pins, the arm being
* noiseless), and a sweep of VD for the model's linearity records.
Vvd vd 0 DC {vd_net} AC 1
Bbn bn 0 V = {vcm_net} - v(vd)/2
Bout outf 0 V = {vcm_net} + {gb}*v(vd)
Rarm bn inn 2.5k noisy=0
Xfb outf fb inn 0 fc_fb
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
op
let i_string = (v(inn) - v(bn))/2.5k
let rg_ohm = (v(fb) - v(inn))/i_string
let rf_ohm = (v(outf) - v(fb))/i_string
print rg_ohm rf_ohm
noise v(fb) vvd dec 5 0.1 10meg
setplot noise1
wrdata network_noise.dat onoise_spectrum
dc vvd -40m 40m 1m
wrdata network_dc.dat v(outf) v(fb) v(inn) v(bn)
.endc
