* fatchop notch: residual offset and ripple at OUTN in the notch mode, zero bridge imbalance
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
* Phase B is held while the amplifier settles, so the notch starts from tracking. It is released
* at the second NQ_L fall after the hold ends (about 6 us later), primes for a period, holds
* OUT's value at that quarter point for a period, and then shares once a period, from about
* 17 us. Each share leaves a third of OUTN's error, and the first error is the quarter-point
* sample of the ripple (up to about 12 mV at OUT): the two periods averaged at the end follow
* the fourth share, after which a 12 mV start is 150 uV at OUTN, 4.4 uV at the input, and a
* third of that after the fifth, inside the window. settle_uv prints what the last share left.
.param chop_start = 2.5u t_stop = 41u t_max = 20n
.param vcm = {vdd/2} vd = 0 rinp = 2.5k notch = 1
.include offset.inc
.end
