Power: fast frames for 1 us, one 1.25 MS/s frame, then fast frames, tone at the input
.param longest=0
.include power.inc
