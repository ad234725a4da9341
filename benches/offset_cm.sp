* fatchop offset_cm: residual input offset at the bridge common-mode ends, 0.2 V and VDD - 0.2 V
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc

* Away from VDD/2 OUT can't sit at VCM, so the offset is read as the intercept of two settled
* levels at the pins: Vos = <OUT - INN>/G - <INP - INN> at the 5 mV level, G the slope between
* the 5 and 25 mV levels (benches/chopavg.py, offset_cm). One run takes the bridge to 0.2 V with
* VD = 5 mV and then 25 mV (OUT about 0.4 and 1.2 V), and then to VDD - 0.2 V with VD = -25 mV and
* then -5 mV (OUT about VDD - 1.2 and VDD - 0.4 V), so that OUT stays 0.3 V from the rails. The
* loop's time constant is 3.05 us at 0.2 V and 2.6 us at VDD - 0.2 V at slow (tt 2.7 and 2.0 us),
* and the intercept read from each of a level's last four periods must agree within 0.1 uV
* (row offset_cm_settled): at slow the levels at 0.2 V need 55 us, those at VDD - 0.2 V 50 us
* (with 45 us each, the four periods spread by 1.23 and 0.36 uV at slow in signoff sim).
.param chop_start = 2.5u t_max = 20n bridge_levels = 1
.param t_low_step = 55u t_high = 110u t_high_step = 160u t_stop = 210u ramp = 0.2u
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
