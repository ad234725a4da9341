* fatchop stability_notch: phase margin with the running notch's loads on OUT, each held phase
.include stability_notch.inc
.control
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u
set cases = ( 1 2 )
.endc
.include tian.inc
.end
