* The stability decks' set-up in the notch mode (notch_loads.inc), choppers held, mid common mode, VD = 10 mV
* Case 1: one Cs, phase A held; 2: one Cs, phase B held; 3: priming, phase A held.
.include ../analog/fatchop.spice
.include setup_held.inc
.include sources.inc
.param case = 1 vac = 1 iac = 0
.param phase = {case == 2 ? 2 : 1}
.param ctrl_cosim = 2 lines_notch = 0 lines_phase = {phase}
.param running = {case <= 2 ? 1 : 0}
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 3
Een  en_s  0 enable_on 0 {vdl}
Etm1 tm1_s 0 supply_on 0 {phase == 2 ? vdl : 0}
Etm0 tm0_s 0 supply_on 0 {phase == 1 ? vdl : 0}
Vp outf out DC 0 AC {vac}
Ip 0 out DC 0 AC {iac}
.include notch_loads.inc
.include optran.inc
.options klu
