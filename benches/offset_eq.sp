* fatchop offset with equal source resistances (design review R1): the offset bench with the
* bridge's INP leg raised from 2.5 kOhm to (RG + 2.5 kOhm) in parallel with RF, the source
* resistance that IM sees (RG and the INN leg to the bridge, RF to the low-impedance OUT). The switches'
* net charge then meets equal resistances, and the difference from the offset bench's figure
* is the term 2 f_ch q_net (R_IM - R_IP) of the offset budget. Prints offset_eq.vos_uv and
* offset_eq.chop_periods; the run and its timing are the offset bench's.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param chop_start = 5u t_stop = 25u t_max = 20n
.param vcm = {vdd/2} vd = 0 rinp = {(rg_design + r_bridge_arm)*rf_design/(rg_design + r_bridge_arm + rf_design)}
.include offset.inc
.end
