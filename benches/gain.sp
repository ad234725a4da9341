* fatchop gain: gain at the pins, d<V(OUT) - V(INN)> / d<V(INP) - V(INN)>, between VD = 5 and
* 25 mV, at three bridge common modes: 0.2 V, VDD/2 and VDD - 0.2 V, with VD positive at the
* first two and negative at the third, so that OUT stays 0.3 V from the rails.
* One run a common mode, with the controller co-simulated: it powers up held in phase B at
* VD = 5 mV, chops from chop_start and steps VD to 25 mV at t_step, and prints t_step as
* vd_step_us_low, _mid or _high. benches/chopavg.py averages the last two whole chop periods
* before the step and the last two of the run, and prints gain.gain and chop_periods once per
* common mode (low, mid, high).
* The averaged output settles with the closed loop's time constant, about 2.6 us at 0.2 V,
* 1.1 us at mid-supply and 2.0 us at VDD - 0.2 V (tt), so each level gets at least five of
* them before its two periods.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc

* run_case selects the common mode (1: 0.2 V, 2: VDD/2, 3: VDD - 0.2 V)
.param run_case=1
.param chop_start = 5.6u t_max = 20n
.param t_step = {run_case == 2 ? 19.6u : 31.6u}
.param t_stop = {run_case == 1 ? 63.6u : (run_case == 2 ? 39.6u : 59.6u)}
.param vcm = {run_case == 1 ? 0.2 : (run_case == 2 ? vdd/2 : vdd - 0.2)}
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
* With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole
* circuit; xtrtol keeps the time-step control of the benches without co-simulation.
set xtrtol = 7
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
