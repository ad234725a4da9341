* the channel in its measurement set-up: bridge, logic input cells, 10 pF load
* Each deck sets vcm, vd and rinp, its supplies and logic sources, and ties or probes OUTF.
.param pin_pad = 1
.include bridge.inc
.include logic_in.inc
.include dut.inc
