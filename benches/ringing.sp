* fatchop ringing: the inner Miller loop (OUT, Miller caps, CP/CN, GP/GN, OUT), which the phase-margin
* bench's probe between OUT and OUTF does not break, seen in the time domain.
* A 5 uA current step into OUT at 12 us, choppers held in phase A (TM = 01), then B (TM = 10), at
* VCM = 0.2 V, VDD/2, VDD - 0.2 V with VD = +10, +10, -10 mV (the stability bench's points);
* each run powers up from all nodes at 0 (uic) held in its phase; time steps at most 0.4 ns,
* 13.2 us. benches/chopavg.py prints ringing.ring_pct for each point: the
* peak-to-peak of OUT, less a least-squares quadratic (the slow outer loop's recovery), late after the step (0.5 to 1 us after it),
* in percent of the same measure over the first 0.5 us: a loop that keeps ringing scores near 100.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
* phase 1 holds A, 2 holds B; cm 1, 2, 3 selects 0.2 V, VDD/2, VDD - 0.2 V
.param phase = 1 cm = 1
.param vcm = {cm == 1 ? 0.2 : (cm == 2 ? vdd/2 : vdd - 0.2)}
.param vd = {cm == 3 ? -10m : 10m} rinp = 2.5k
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 PWL(0 0 1u {phase == 2 ? vdl : 0})
Vtm0 tm0_s 0 PWL(0 0 1u {phase == 1 ? vdl : 0})
Vtie outf out 0
Istep 0 out PULSE(0 5u 12u 0.2n 0.2n 10u 20u)
.save v(out)
.control
set wr_singlescale
set wr_vecnames
set phases = ( a b )
set cases = ( low mid high )
foreach ph 1 2
  foreach c 1 2 3
    alterparam phase = $ph
    alterparam cm = $c
    reset
    tran 0.1n 13.2u 0 0.4n uic
    set p = $phases[$ph]
    set case = $cases[$c]
    wrdata ring_{$p}_{$case}.dat v(out)
  end
end
.endc
.end
