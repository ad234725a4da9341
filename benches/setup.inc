* the channel in its measurement set-up: bridge, logic input cells, 10 pF load
* Each deck sets vcm, vd and rinp, its supplies and logic sources, and ties or probes OUTF.
.param pin_pad = 1
* trtol = 1 in place of ngspice's 7: its truncation-error control then shrinks the steps through
* the fast edges of the level shifters and logic. As read in ngspice's source (a public copy, not
* version 45's own), its OSDI devices (every MOS of the kit) are evaluated at the last Newton
* iterate, on a retried step too, so a Newton that diverges at one long step would leave every
* shorter retry at the same bad point, and the run stops with "timestep too small" near 6e-21 s.
* With the default, the function deck at tt stopped so at one chop edge in 23 of 24 runs with the
* clock shifted by 1.4 to 33 ps; with trtol = 1 none of the 24 stopped (design failure notes,
* entry 44). The decks that co-simulate the controller through d_cosim ran at trtol = 1 before,
* as ngspice lowers it so for XSPICE devices. It is set here and in optran.inc, not in the
* [spice] options of signoff/fatchop.toml, which the stop reproducers of make stops share.
.options trtol=1
.include bridge.inc
.include logic_in.inc
.include dut.inc
