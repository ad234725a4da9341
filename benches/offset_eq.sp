* fatchop offset_eq: the offset bench with equal source resistances at both inputs
* INP's leg is raised to the source resistance IM sees, (RG + 2.5k) in parallel with RF, so
* the switches' charge meets equal resistances; the difference from offset.vos_uv is that term.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param chop_start = 5u t_stop = 25u t_max = 20n
.param vcm = {vdd/2} vd = 0 rinp = {(rg_design + r_bridge_arm)*rf_design/(rg_design + r_bridge_arm + rf_design)} notch = 0
.include offset.inc
.end
