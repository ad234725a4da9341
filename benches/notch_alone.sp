* fatchop notch_alone: fc_notch by itself, from an ideal chop ripple at OUT to OUTN
* OUT is VCM plus a 250 kHz square wave through a 1.1 us time constant, the shape of the closed
* loop's ripple, 40 mVpp: its mean over a period is VCM + 0, its quarter-point samples sit at
* about +-21 % of its peak-to-peak. The lines come from kit cells at VDL, as the controller's,
* with NQ_L a quarter period behind the square wave; NS_L rises at 9 us, a quarter point
* (an NQ_L fall), and NB_L toggles at each NQ_L fall after it, as the controller's lines do.
.param vcm = {vdd/2} ripple = 40m t_rel = 9u t_stop = 60u
Vvdd vdd 0 PWL(0 0 20n {vdd})
Vvdl vdl 0 PWL(0 0 20n {vdl})
Venh enh 0 PWL(0 0 20n {vdd})
Venhb enhb 0 0
* the ripple: square wave into 1.1 kOhm and 1 nF, so the notch's 10 pF kicks move OUT by 1 %
Vsq sq 0 PULSE({vcm + ripple/2} {vcm - ripple/2} 2u 1n 1n 1.999u 4u)
Rsq sq out 1.1k
Csq out 0 1n
* lines: NQ_L rises a quarter period after the square wave falls, and falls at 5, 9, 13 us ...
Vnq nq_s 0 PULSE(0 {vdl} 3u 0.1n 0.1n 1.9999u 4u)
Vnb nb_s 0 PULSE(0 {vdl} {t_rel + 4u} 0.1n 0.1n 3.9999u 8u)
Vns ns_s 0 PWL(0 0 {t_rel} 0 {t_rel + 0.1n} {vdl})
Xbq nq_l nq_s vdl 0 sg13g2_buf_1
Xbb nb_l nb_s vdl 0 sg13g2_buf_1
Xbs ns_l ns_s vdl 0 sg13g2_buf_1
Xn vdd 0 vdl nq_l nb_l ns_l enh enhb out outn fc_notch
Cl outn 0 10p
.csparam t_stop_deck = {t_stop}
.control
set wr_singlescale
set wr_vecnames
tran 20n $&t_stop_deck
meas tran outn_mean avg v(outn) from=50u to=58u
meas tran outn_pp pp v(outn) from=50u to=58u
meas tran out_mean avg v(out) from=50u to=58u
meas tran out_pp pp v(out) from=50u to=58u
let outn_err_uv = (outn_mean - out_mean)*1e6
let outn_ripple_uv = outn_pp*1e6
echo "outn_err_uv = $&outn_err_uv"
echo "outn_ripple_uv = $&outn_ripple_uv"
wrdata notch_alone.dat v(out) v(outn) v(nq_l) v(nb_l) v(ns_l) v(xn.ca0) v(xn.cb0) v(xn.ca1) v(xn.cb1) v(xn.trk)
.endc
.end
