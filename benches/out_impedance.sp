* fatchop out_impedance: OUT's impedance with the loop closed, phase A held, from no load to 30 pF
* NE is high and phase A is held, so OUTN tracks OUT and carries only its wiring: with load = 0 OUT
* carries the notch's switches and OUTN's wire alone, as in the gaps between the notch's samples.
* The peak of |Z(OUT)| above the loop's crossover is the output stage's inner Miller loop.
.include ../analog/fatchop.spice
.include setup_held.inc
.include sources.inc
.param load = 0 phase = 1
.param ctrl_cosim = 2 lines_notch = 0 lines_phase = {phase}
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 2
Een  en_s  0 enable_on 0 {vdl}
Etm1 tm1_s 0 supply_on 0 0
Etm0 tm0_s 0 supply_on 0 {vdl}
Vtie outf out 0
Iz 0 out DC 0 AC 1
Cload out 0 {max(load, 1e-18)}
.include optran.inc
.options klu
.control
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u
foreach c 0 10e-12 30e-12
  alterparam load = $c
  reset
  ac dec 40 1meg 1g
  echo "load_pf = $c"
  meas ac z_peak_ohm max vm(out)
end
.endc
.end
