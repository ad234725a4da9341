* fatchop stop reproducer: the whole channel powered up over 1 us
* The offset set-up with the supplies ramped from 0 over 1 us. With the first fc_ls and the bridge
* at a fixed common mode, 2 of 6 slow seeds stopped while VDD passed 1.4 to 1.95 V.
.include ../../analog/fatchop.spice
.include ../setup.inc
.param vcm = {vdd/2} vd = 0 rinp = 2.5k notch = 0
Vvdd vdd 0 PWL(0 0 1u {vdd})
Vvdl vdl 0 PWL(0 0 1u {vdl})
Vvdlb vdlb 0 PWL(0 0 1u {vdl})
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 5n 5n 995n 2u)
Vrst rst_s 0 PWL(0 0 1u {vdl})
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 PWL(0 0 1u {vdl})
Vtm0 tm0_s 0 0
Vtie outf out 0
.save v(out) v(xdut.xamp.xbias.sr)
.control
tran 5n 4u uic
let t_end_us = time[length(time) - 1]*1e6
let iref_ua = v(xdut.xamp.xbias.sr)[length(time) - 1]/22e3*1e6
echo "t_end_us = $&t_end_us"
echo "iref_ua = $&iref_ua"
.endc
.end
