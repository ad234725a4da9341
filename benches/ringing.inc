* A 5 uA current step into OUT from the held operating point, shared by the ringing decks
* The deck sets notch, the list cms of common modes (1, 2, 3: 0.2 V, VDD/2, VDD - 0.2 V) and the
* operating-point transient in a .control block before this one. Each point writes
* ring_PHASE_CASE.dat, phase 1 holding A and 2 holding B.
.param phase = 1 cm = 1 t_step = 0.2u
.param ctrl_cosim = 2 lines_notch = 0 lines_phase = {phase}
.param vcm = {cm == 1 ? 0.2 : (cm == 2 ? vdd/2 : vdd - 0.2)}
.param vd = {cm == 3 ? -10m : 10m} rinp = 2.5k
Een  en_s  0 enable_on 0 {vdl}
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
foreach ph 1 2
  foreach c $cms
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
