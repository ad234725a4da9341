* fatchop stability: phase margin of the channel's feedback loop, choppers held
.include ../analog/fatchop.spice
.include setup_held.inc
.include sources.inc
* cases 1 to 3 hold A, 4 to 6 hold B, at VCM 0.2 V, VDD/2 and VDD - 0.2 V
.param case = 1 vac = 1 iac = 0
.param phase = {case <= 3 ? 1 : 2}
.param ctrl_cosim = 2 lines_notch = 0 lines_phase = {phase}
.param vcm = {case == 1 || case == 4 ? 0.2 : (case == 2 || case == 5 ? vdd/2 : vdd - 0.2)}
.param vd = {case == 3 || case == 6 ? -10m : 10m} rinp = 2.5k notch = 0
Een  en_s  0 enable_on 0 {vdl}
Etm1 tm1_s 0 supply_on 0 {phase == 2 ? vdl : 0}
Etm0 tm0_s 0 supply_on 0 {phase == 1 ? vdl : 0}
Vp outf out DC 0 AC {vac}
Ip 0 out DC 0 AC {iac}
.include optran.inc
.options klu
.control
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u
set cases = ( 1 2 3 4 5 6 )
.endc
.include tian.inc
.end
