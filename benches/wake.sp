* fatchop wake: power-down release to the chop-averaged output within 0.1 % of its final signal
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param run_case=1
.param chop_start = 5u t_final = 25u t_en = 6u t_after = 44u t_max = 20n
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 0
.param en0 = {run_case == 1 ? vdl : 0}
Ven  en_s  0 PWL(0 {en0} {t_en} {en0} {t_en + 0.1n} {vdl})
Vtie outf out 0
.csparam case_deck = {run_case}
.csparam t_stop_deck = {run_case == 1 ? t_final : t_en + t_after}
.csparam t_max_deck = {t_max}
.save v(out) v(vcm) v(en) v(xdut.xamp.pha) v(xdut.xamp.xbias.sr)

.control
set wr_singlescale
set wr_vecnames
tran $&t_max_deck $&t_stop_deck uic
let pha = v(xdut.xamp.pha)
if case_deck = 1
  let iref = v(xdut.xamp.xbias.sr)/22e3
  wrdata wake_final.dat v(out) v(vcm) pha iref
else
  wrdata wake.dat v(out) v(vcm) v(en) pha
end

* Icarus runs once in an ngspice process, so the wake run is this deck (run.sp, as signoff
* writes it) run again by a child ngspice with run_case changed.
if case_deck = 1
  shell sed -n -e s/run_case=1/run_case=2/ -e wwake_case_2.sp run.sp
  shell ngspice -b wake_case_2.sp
end
.endc
.end
