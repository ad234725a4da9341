* The channel in its measurement set-up (fatchop architecture, "Measurement definitions"),
* shared by the channel's benches. Each deck sets the .params vcm, vd and rinp, its supplies
* Vvdd (vdd) and Vvdl (vdl), the logic inputs' sources ck_s en_s rst_s tm1_s tm0_s at VDL
* levels, and ties or probes OUTF to OUT.
*
* Bridge: the Thevenin form of a full bridge of four 5 kOhm arms, INP = VCM + VD/2 and
* INN = VCM - VD/2, each through 2.5 kOhm (rinp is 2.5 kOhm except in the run that raises the
* INP leg to RG + 2.5 kOhm so that both inputs see the same source resistance).
* A bench may step VD to vd_step at t_step (5 ns edge); by default it stays at vd.
.param vd_step = {vd} t_step = 1
Vbcm vcm 0 {vcm}
Vbdp bp vcm PWL(0 {vd/2} {t_step} {vd/2} {t_step + 5n} {vd_step/2})
Vbdn vcm bn PWL(0 {vd/2} {t_step} {vd/2} {t_step + 5n} {vd_step/2})
Rbp bp inp {rinp}
Rbn bn inn 2.5k
.include logic_in.inc
* The channel and the ADC input it drives (10 pF)
Xdut vdd 0 vdl inp inn out outf clk rst_n en tm1 tm0 fatchop
Cl out 0 10p
