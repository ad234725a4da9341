* The notch mode's loads on OUT for the held benches, choppers held
* In the notch mode a held phase leaves OUTN tracking OUT, so OUT carries the ADC's 10 pF through
* the tracking switch. The controller clears the notch's lines at a falling clock edge that sees
* the held phase, and the held benches' clock is stopped, so NE is held low (notch = 3), which
* gates the lines low at once: the same tracking state. fc_notch's own switches and capacitors,
* their gates held, add the running notch's load (one Cs sampling through its three switches:
* NS_L's, the bank's and the capacitor's) or the priming period's (OUTN of a second set tracking
* OUT, with all four Cs joined to it by their holding switches and one of them sampling). A whole
* second fc_notch with its lines held static stops ngspice's operating-point transient at slow
* and fast (nan in its latch's inner nodes), so its switches and capacitors stand alone here.
* The deck sets notch = 3 and running (1: one Cs sampling, 0: the priming period's load).

* gates: on for the sampling path; on for the priming set's tracking and holding switches only
* in the priming case
Egon gon 0 supply_on 0 {vdd}
Egp gp 0 supply_on 0 {running == 1 ? 0 : vdd}
Egpb gpb 0 supply_on 0 {running == 1 ? vdd : 0}
Xs1 out m2 gon 0 vdd 0 fc_notch_sw
Xs2 m2 n2 gon 0 vdd 0 fc_notch_sw
Xs3 n2 c2 gon 0 vdd 0 fc_notch_sw
Xc2 c2 0 cap_cmim w=81.6u l=81.6u
Xt2 out o2 gp gpb vdd 0 fc_notch_swt
Xh1 o2 c2 gp gpb vdd 0 fc_notch_swh
Xh2 o2 c3 gp gpb vdd 0 fc_notch_swh
Xh3 o2 c4 gp gpb vdd 0 fc_notch_swh
Xh4 o2 c5 gp gpb vdd 0 fc_notch_swh
Xc3 c3 0 cap_cmim w=81.6u l=81.6u
Xc4 c4 0 cap_cmim w=81.6u l=81.6u
Xc5 c5 0 cap_cmim w=81.6u l=81.6u
