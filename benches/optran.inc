* Operating point of the held benches (stability, noise, ringing, the model's follower)
* ngspice's static methods (Newton, gmin and source stepping) do not converge on the whole channel
* at tt and slow, so the operating point comes from a transient, ngspice's optran, started in each
* deck's .control as "optran 0 0 0 5n 15u 1u": 15 us at steps of at most 5 ns, the choppers held.
* Its ramp argument leaves voltage sources at their full value from the first time point, so the
* bench's sources rise through supply_on (sources.inc) instead. The static methods are skipped,
* because they fail and cost time. The decks without a .noise analysis solve with KLU, as Sparse
* stopped held cases at slow and tt with every node NaN. ngspice's noise analysis needs Sparse, so
* the noise and follower decks keep it and take steps of at most 2 ns (design failure notes,
* entry 37).
* rshunt: 1 TOhm from every node to ground. With a phase held the notch tracks, every switch to
* its four capacitors is open, and their nodes have only off-switch leakage to any supply; the
* operating point then stopped at slow in some cases of each netlist (design failure notes,
* entry 40). 3 pA a node at 3 V moves no figure of these benches.
* trtol = 1, as in the transient set-up (setup.inc, design failure notes, entry 44): without it
* notch_gap's operating point stopped at slow draw 2 and fast draw 5; with it all 15 draws ran.
.options noopiter gminsteps=0 srcsteps=0 rshunt=1e12 trtol=1
