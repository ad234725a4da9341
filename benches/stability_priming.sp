* fatchop stability_priming: phase margin with the priming period's load on OUT (outside CI)
* The priming period lasts one chop period after each release, so its load is on OUT for 4 us.
.include stability_notch.inc
.control
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u
set cases = ( 3 )
.endc
.include tian.inc
.end
