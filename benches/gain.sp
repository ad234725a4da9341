* fatchop gain: gain at the pins between VD = 5 and 25 mV at three bridge common modes
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc

* run_case selects the common mode (1: 0.2 V, 2: VDD/2, 3: VDD - 0.2 V)
.param run_case=1
.param chop_start = 5.6u t_max = 20n
* The first level at the rails gets 21 us of chopping: the chop start moves OUT by Gb times the
* raw offset (up to about 0.1 V), which the loop (time constant about 2.6 us at the rails) takes
* to 0.8 mV, 0.1 % of the step, in 12.5 us, before its two periods are averaged.
.param t_step = {run_case == 2 ? 19.6u : 26.6u}
.param t_stop = {run_case == 1 ? 58.6u : (run_case == 2 ? 39.6u : 54.6u)}
.param vcm = {run_case == 1 ? 0.2 : (run_case == 2 ? vdd/2 : vdd - 0.2)}
.param notch = 0
.param polarity = {run_case == 3 ? -1 : 1}
.param vd = {polarity*5m} vd_step = {polarity*25m} rinp = 2.5k
Ven  en_s  0 {vdl}
Vtie outf out 0
.csparam case_deck = {run_case}
.csparam t_step_us = {t_step*1e6}
.csparam t_stop_deck = {t_stop}
.csparam t_max_deck = {t_max}
.save v(out) v(inp) v(inn) v(xdut.xamp.pha)

.control
set wr_singlescale
set wr_vecnames
if case_deck = 1
  echo "vd_step_us_low = $&t_step_us"
end
if case_deck = 2
  echo "vd_step_us_mid = $&t_step_us"
end
if case_deck = 3
  echo "vd_step_us_high = $&t_step_us"
end
tran $&t_max_deck $&t_stop_deck uic
let pha = v(xdut.xamp.pha)
if case_deck = 1
  wrdata gain_low.dat v(out) v(inp) v(inn) pha
end
if case_deck = 2
  wrdata gain_mid.dat v(out) v(inp) v(inn) pha
end
if case_deck = 3
  wrdata gain_high.dat v(out) v(inp) v(inn) pha
end

* Icarus runs once in an ngspice process, so the other two common modes are this deck (run.sp,
* as signoff writes it) run again by a child ngspice with run_case changed.
if case_deck = 1
  shell sed -n -e s/run_case=1/run_case=2/ -e wgain_case_2.sp run.sp
  shell ngspice -b gain_case_2.sp
  shell sed -n -e s/run_case=1/run_case=3/ -e wgain_case_3.sp run.sp
  shell ngspice -b gain_case_3.sp
end
.endc
.end
