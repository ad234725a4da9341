* the bridge: VCM from VDD, VD/2 each side, INP's leg rinp and INN's 2.5 kOhm
* The bridge is excited from VDD, so its common mode is vcm/vdd of the supply at every instant,
* as in a ratiometric sensor; no input is then driven above a supply that is still rising.
* A bench may step VD to vd_step at t_step, or, with bridge_levels = 1, drive VCM, BP and BN
* itself (the gain bench steps through its common modes so).
.param vd_step = {vd} t_step = 1 bridge_levels = 0
.if (bridge_levels == 0)
Ebcm vcm 0 vdd 0 {vcm/vdd}
Vbdp bp vcm PWL(0 {vd/2} {t_step} {vd/2} {t_step + 5n} {vd_step/2})
Vbdn vcm bn PWL(0 {vd/2} {t_step} {vd/2} {t_step + 5n} {vd_step/2})
.endif
Rbp bp inp {rinp}
* the input pins' pad, protection and board wiring, about 1 pF each as bonded, in the transient
* benches (pin_pad = 1, setup.inc). Without it INP carried only its 40 fF of wire against the
* input switches' charge at each chop edge, and ngspice stopped there in a notch run at tt. With
* the 2.5 kOhm arm it is a pole near 64 MHz, far above the loop's 0.1 MHz crossover; the held
* benches leave it out (setup_held.inc), as their operating-point transient stopped with it in
* the notch mode's held cases (design failure notes, entry 40).
.if (pin_pad == 1)
Cpad_inp inp 0 1p
Cpad_inn inn 0 1p
.endif
Rbn bn inn 2.5k
