* fatchop ringing: the inner Miller loop (OUT, Miller caps, CP/CN, GP/GN, OUT), which the phase-margin
* bench's probe between OUT and OUTF does not break, seen in the time domain.
* A 5 uA current step into OUT at t_step, choppers held in phase A (TM = 01), then B (TM = 10), at
* VCM = 0.2 V, VDD/2, VDD - 0.2 V with VD = +10, +10, -10 mV (the stability bench's points).
* Each run starts from the held phase's operating point, taken from a transient (optran.inc),
* and lasts t_step + 1 us at time steps of at most 0.4 ns. benches/chopavg.py prints
* ringing.ring_pct for each point: the peak-to-peak of OUT, less a least-squares quadratic (the
* slow outer loop's recovery), late after the step (0.5 to 1 us after it), in percent of the
* same measure over the first 0.5 us: a loop that keeps ringing scores near 100.
* The controller is the standard-cell netlist: each point is its own analysis, and Icarus runs
* only once in an ngspice process.
.include ../analog/fatchop.spice
.include setup.inc
.include sources.inc
* phase 1 holds A, 2 holds B; cm 1, 2, 3 selects 0.2 V, VDD/2, VDD - 0.2 V
.param phase = 1 cm = 1 t_step = 0.2u
.param vcm = {cm == 1 ? 0.2 : (cm == 2 ? vdd/2 : vdd - 0.2)}
.param vd = {cm == 3 ? -10m : 10m} rinp = 2.5k
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 {phase == 2 ? vdl : 0}
Vtm0 tm0_s 0 {phase == 1 ? vdl : 0}
Vtie outf out 0
Istep 0 out PULSE(0 5u {t_step} 0.2n 0.2n 10u 20u)
.csparam t_stop_deck = {t_step + 1u}
.save v(out)
.include optran.inc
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
