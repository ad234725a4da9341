* fatchop wake: power-down release to the chop-averaged output within 0.1 % of its final signal
* Two runs at VD = 10 mV, VCM = VDD/2, VDD, VDL, clock and bridge steady, with the controller
* co-simulated:
*  - the final run (run_case 1): EN high through power-up, held in phase B, chopping from
*    chop_start; its last two whole periods give the final signal <V(OUT)> - VCM, and its
*    reference current (V(SR) over the nominal 22 kOhm of RREF) shows that it was taken from a
*    conducting channel;
*  - the wake run (run_case 2): EN low through power-up (every node from 0), rising at t_en
*    while the test mode already chops, and 44 us long after it, so that a wake time up to the
*    row's 40 us can still be measured.
* benches/chopavg.py prints wake.t_wake_us: from EN's rise to the end of the first one-period
* window after which every window lies within 0.1 % of the final signal (inf if the last does
* not), and chop_periods, the whole periods after EN's rise.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param run_case=1
.param chop_start = 5u t_final = 25u t_en = 6u t_after = 44u t_max = 20n
.param vcm = {vdd/2} vd = 10m rinp = 2.5k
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
* With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole
* circuit; xtrtol keeps the time-step control of the benches without co-simulation.
set xtrtol = 7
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
