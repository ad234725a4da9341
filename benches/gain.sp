* fatchop gain: gain at the pins between VD = 5 and 25 mV at three bridge common modes
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc

* One run takes the bridge through VDD/2, 0.2 V and VDD - 0.2 V, with VD at 25 mV and then 5 mV
* at each (negative at VDD - 0.2 V, so that OUT stays 0.3 V from the rails). Each level ends 0.1 us
* after a rising edge of PHA, and benches/chopavg.py averages its last two whole periods.
* Chopping starts at the clock edge at 3.5 us, so the chop start's move of OUT (Gb times the raw
* offset, up to about 0.1 V) settles with the power-up. The loop's time constant at slow is 1.35 us
* at mid-supply, 3.1 us at 0.2 V and 2.5 us at VDD - 0.2 V (tt 1.1, 2.7 and 2.0 us), so the windows
* start 12 us after the chop start and after the step at mid-supply, and 20 us after each change at
* the rails. At 0.2 V both levels are entered by falls of OUT of about the same size (0.62 to 0.92 V,
* then 0.68 V), and what is left of the two settlings largely cancels in the gain: it reads 0.009
* low at slow, with each level 0.2 to 0.4 mV short of its end.
.param chop_start = 2.5u t_max = 20n bridge_levels = 1
.param t_mid_step = 23.6u t_low = 43.6u t_low_step = 71.6u t_high = 99.6u t_high_step = 127.6u
.param t_stop = 155.6u ramp = 0.2u
.param vcm = {vdd/2} vd = 25m rinp = 2.5k notch = 0
.param cm_low = {0.2/vdd} cm_high = {(vdd - 0.2)/vdd}

* common mode as a fraction of VDD, as in bridge.inc
Vcmr cmr 0 PWL(0 {vcm/vdd} {t_low} {vcm/vdd} {t_low + ramp} {cm_low}
+ {t_high} {cm_low} {t_high + ramp} {cm_high})
Bbcm vcm 0 V = V(vdd)*V(cmr)

* VD/2 each side
Vbdp bp vcm PWL(0 12.5m {t_mid_step} 12.5m {t_mid_step + 5n} 2.5m {t_low} 2.5m {t_low + 5n} 12.5m
+ {t_low_step} 12.5m {t_low_step + 5n} 2.5m {t_high} 2.5m {t_high + 5n} -12.5m
+ {t_high_step} -12.5m {t_high_step + 5n} -2.5m)
Vbdn vcm bn PWL(0 12.5m {t_mid_step} 12.5m {t_mid_step + 5n} 2.5m {t_low} 2.5m {t_low + 5n} 12.5m
+ {t_low_step} 12.5m {t_low_step + 5n} 2.5m {t_high} 2.5m {t_high + 5n} -12.5m
+ {t_high_step} -12.5m {t_high_step + 5n} -2.5m)

Ven  en_s  0 {vdl}
Vtie outf out 0
.csparam t_stop_deck = {t_stop}
.csparam t_max_deck = {t_max}
.csparam mid_step_us = {t_mid_step*1e6}
.csparam low_us = {t_low*1e6}
.csparam low_step_us = {t_low_step*1e6}
.csparam high_us = {t_high*1e6}
.csparam high_step_us = {t_high_step*1e6}
.csparam stop_us = {t_stop*1e6}
.save v(out) v(inp) v(inn) v(xdut.xamp.pha)

.control
set wr_singlescale
set wr_vecnames
echo "cm_start_us_mid = 0"
echo "vd_step_us_mid = $&mid_step_us"
echo "cm_end_us_mid = $&low_us"
echo "cm_start_us_low = $&low_us"
echo "vd_step_us_low = $&low_step_us"
echo "cm_end_us_low = $&high_us"
echo "cm_start_us_high = $&high_us"
echo "vd_step_us_high = $&high_step_us"
echo "cm_end_us_high = $&stop_us"
tran $&t_max_deck $&t_stop_deck uic
let pha = v(xdut.xamp.pha)
wrdata gain.dat v(out) v(inp) v(inn) pha
.endc
.end
