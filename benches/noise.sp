* fatchop noise: the amplifier's input-referred noise density at 1 MHz (.noise estimate)
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* held-phase .noise is an estimate of the chopped amplifier's white floor.
.include ../analog/fatchop.spice
.include logic_static.inc
.include sources.inc
* phase 1 holds A, 2 holds B
.param phase = 1
.param ctrl_cosim = 2 lines_notch = 0 lines_phase = {phase}
Een  en_s  0 enable_on 0 {vdl}
Etm1 tm1_s 0 supply_on 0 {phase == 2 ? vdl : 0}
Etm0 tm0_s 0 supply_on 0 {phase == 1 ? vdl : 0}
Vin  ip ip_dc DC 0 AC 1
Ein  ip_dc 0 supply_on 0 {vdd/2}
Xamp vdd 0 vdl ip out out outn clk rst_n en tm1 tm0 ne fc_amp
Vne ne_s 0 0
Cl out 0 10p
.include optran.inc
.control
* operating point from a transient (optran.inc)
optran 0 0 0 2n 15u 1u
foreach ph 1 2
  alterparam phase = $ph
  reset
  noise v(out) vin lin 1 1meg 1meg
  let vn = inoise_spectrum*1e9
  echo "vn_1mhz_nv = $&vn"
end
.endc
.end
