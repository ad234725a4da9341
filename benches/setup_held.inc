* the channel in the held-phase small-signal set-up: bridge, static logic inputs, 10 pF load
* Each deck sets vcm, vd and rinp, its supplies and logic sources, and ties or probes OUTF.
.param pin_pad = 0
.include bridge.inc
.include logic_static.inc
.include dut.inc
