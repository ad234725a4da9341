* fatchop static: the residual offset split into raw, static and dynamic terms, one mismatch seed
.include ../analog/fatchop.spice
.param notch = 0
.include static.inc
.end
