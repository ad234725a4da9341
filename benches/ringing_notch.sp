* fatchop ringing_notch: the ringing bench with the notch mode's held loads on OUT, mid common mode
* OUT carries the converter's 10 pF at OUTN through the tracking switch and one Cs through its
* three switches (notch_loads.inc); the gaps between samples, with no Cs, are bench notch_gap's.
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
