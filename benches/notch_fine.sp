* fatchop notch_fine: the notch mode's offset run by the trapezoidal rule with trtol = 1 (outside CI)
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
* The channel benches integrate with gear at steps of up to 20 ns, which damps an oscillation near
* 200 MHz. The trapezoidal rule keeps it, and trtol = 1 takes steps of about 0.3 ns where OUT moves.
* benches/chopavg.py late_ringing reads OUT late in each half period, after the notch's edge.
.param chop_start = 2.5u t_stop = 29u t_max = 20n
.param vcm = {vdd/2} vd = 0 rinp = 2.5k notch = 1
.options method=trap trtol=1
.include offset.inc
.end
