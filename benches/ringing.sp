* fatchop ringing: a current step into OUT with the choppers held
* The stability bench's probe leaves the inner Miller loop (OUT, Miller caps, CP/CN, GP/GN)
* closed; a current step into OUT shows that loop in the time domain.
.include ../analog/fatchop.spice
.include setup_held.inc
.include sources.inc
.param notch = 0
.control
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u
set cms = ( 1 2 3 )
.endc
.include ringing.inc
.end
