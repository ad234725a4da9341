* Operating point of the small-signal benches (stability, noise). For the whole channel ngspice's
* static methods (direct Newton, gmin stepping, source stepping) fail: with the kit's cap_cmim
* (a 55 mOhm resistor in series with each capacitor) they end in NaN, and with ideal capacitors
* in its place gmin stepping converges. So the operating point comes from a transient, ngspice's
* optran, started in each deck's .control as "optran 0 0 0 2n 15u 1u": supplies ramped over
* 1 us, 15 us at steps of at most 2 ns, the choppers held, as the chip reaches it (the reference
* starts, the enable rises, the loop settles). The static methods are skipped: they fail, and
* cost a third of the time. Steps of 5 ns and 3 ns stopped it at slow and fast with the notch's
* controller, and 2 ns still stops some cases at slow (design failure notes, entry 37).
.options noopiter gminsteps=0 srcsteps=0
