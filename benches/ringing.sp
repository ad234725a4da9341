* fatchop ringing: a current step into OUT with the choppers held
* The stability bench's probe leaves the inner Miller loop (OUT, Miller caps, CP/CN, GP/GN)
* closed; a current step into OUT shows that loop in the time domain.
.include ../analog/fatchop.spice
.include setup_held.inc
.include sources.inc
* phase 1 holds A, 2 holds B; cm 1, 2, 3 selects 0.2 V, VDD/2, VDD - 0.2 V
.param phase = 1 cm = 1 t_step = 0.2u
.param vcm = {cm == 1 ? 0.2 : (cm == 2 ? vdd/2 : vdd - 0.2)}
.param notch = 0
.param vd = {cm == 3 ? -10m : 10m} rinp = 2.5k
Een  en_s  0 supply_on 0 {vdl}
Etm1 tm1_s 0 supply_on 0 {phase == 2 ? vdl : 0}
Etm0 tm0_s 0 supply_on 0 {phase == 1 ? vdl : 0}
Vtie outf out 0
Istep 0 out PULSE(0 5u {t_step} 0.2n 0.2n 10u 20u)
.csparam t_stop_deck = {t_step + 1u}
.save v(out)
.include optran.inc
.options klu
.control
set wr_singlescale
set wr_vecnames
set phases = ( a b )
set cases = ( low mid high )
optran 0 0 0 5n 15u 1u
foreach ph 1 2
  foreach c 1 2 3
    alterparam phase = $ph
    alterparam cm = $c
    reset
    tran 0.1n $&t_stop_deck 0 0.4n
    set p = $phases[$ph]
    set case = $cases[$c]
    wrdata ring_{$p}_{$case}.dat v(out)
  end
end
.endc
.end
