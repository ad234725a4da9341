* fatchop offset_cm: residual input offset at bridge common modes of 0.2 V and VDD - 0.2 V
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc

* OUT can't sit at VCM away from VDD/2, so we read the offset as the intercept of two settled
* levels at the pins (benches/chopavg.py, offset_cm). The levels are 5 and 25 mV at 0.2 V and
* -25 and -5 mV at VDD - 0.2 V, which keeps OUT 0.3 V from the rails. Each must settle until its
* last four periods agree within 0.1 uV (row offset_cm_settled). At slow the loop's time constant
* is 3.4 us at 0.2 V and 3.0 us at VDD - 0.2 V on the worst seeds, so the levels last 63 and 55 us
* (55 and 50 us left spreads of up to 0.46 and 0.25 uV).
.param chop_start = 2.5u t_max = 20n bridge_levels = 1
.param t_low_step = 63u t_high = 126u t_high_step = 181u t_stop = 236u ramp = 0.2u
.param vcm = 0.2 vd = 5m rinp = 2.5k notch = 0
.param cm_low = {0.2/vdd} cm_high = {(vdd - 0.2)/vdd}

* common mode as a fraction of VDD, as in bridge.inc
Vcmr cmr 0 PWL(0 {cm_low} {t_high} {cm_low} {t_high + ramp} {cm_high})
Bbcm vcm 0 V = V(vdd)*V(cmr)

* VD/2 each side
Vbdp bp vcm PWL(0 2.5m {t_low_step} 2.5m {t_low_step + 5n} 12.5m {t_high} 12.5m {t_high + 5n} -12.5m
+ {t_high_step} -12.5m {t_high_step + 5n} -2.5m)
Vbdn vcm bn PWL(0 2.5m {t_low_step} 2.5m {t_low_step + 5n} 12.5m {t_high} 12.5m {t_high + 5n} -12.5m
+ {t_high_step} -12.5m {t_high_step + 5n} -2.5m)

Ven  en_s  0 {vdl}
Vtie outf out 0
.csparam t_stop_deck = {t_stop}
.csparam t_max_deck = {t_max}
.csparam low_step_us = {t_low_step*1e6}
.csparam high_us = {t_high*1e6}
.csparam high_step_us = {t_high_step*1e6}
.csparam stop_us = {t_stop*1e6}
.save v(out) v(inp) v(inn) v(xdut.xamp.pha)

.control
set wr_singlescale
set wr_vecnames
echo "cm_start_us_low = 0"
echo "vd_step_us_low = $&low_step_us"
echo "cm_end_us_low = $&high_us"
echo "cm_start_us_high = $&high_us"
echo "vd_step_us_high = $&high_step_us"
echo "cm_end_us_high = $&stop_us"
tran $&t_max_deck $&t_stop_deck uic
let pha = v(xdut.xamp.pha)
wrdata offset_cm.dat v(out) v(inp) v(inn) pha
.endc
.end
