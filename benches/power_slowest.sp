Power: one 156.25 kS/s frame after the first hold, then fast frames, tone at the input
.param longest=1
.include power.inc
