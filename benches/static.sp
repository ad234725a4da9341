* fatchop static: the residual offset split into raw, static and dynamic terms, one mismatch seed
.include ../analog/fatchop.spice
.include static.inc
.end
