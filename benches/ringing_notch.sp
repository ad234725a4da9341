* fatchop ringing_notch: the ringing bench with the running notch's loads on OUT, mid common mode
* In the notch mode OUT carries the converter's 10 pF only through the tracking switch, so the
* inner Miller loop sees a lighter load than in the direct mode.
.include ../analog/fatchop.spice
.include setup_held.inc
.include sources.inc
.param notch = 3 running = 1
.include notch_loads.inc
.control
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u
set cms = ( 2 )
.endc
.include ringing.inc
.end
