Function: supply ramp, reset released 1 us later, six held DC levels from the first frame on
.include ../cells/th_core.spice
.include harness.inc

* Supplies, references and the input ramp from zero over 100 ns. Each level is set during the track before its hold, and the first
* frame after reset holds a full-scale level.
.param ramp_from=0 tramp=100n trel={176*period + 1.5n}
.param levelstep={th1 + 9*period}
.param l0=0.45 l1=-0.45 l2=-0.2 l3=0.0 l4=0.2 l5=0.45

vinp vinp_s 0 pwl(0 0 {tramp} {0.6+l0/2} {levelstep} {0.6+l0/2} {levelstep+1n} {0.6+l1/2}
+ {levelstep+1*frame} {0.6+l1/2} {levelstep+1*frame+1n} {0.6+l2/2}
+ {levelstep+2*frame} {0.6+l2/2} {levelstep+2*frame+1n} {0.6+l3/2}
+ {levelstep+3*frame} {0.6+l3/2} {levelstep+3*frame+1n} {0.6+l4/2}
+ {levelstep+4*frame} {0.6+l4/2} {levelstep+4*frame+1n} {0.6+l5/2})
vinn vinn_s 0 pwl(0 0 {tramp} {0.6-l0/2} {levelstep} {0.6-l0/2} {levelstep+1n} {0.6-l1/2}
+ {levelstep+1*frame} {0.6-l1/2} {levelstep+1*frame+1n} {0.6-l2/2}
+ {levelstep+2*frame} {0.6-l2/2} {levelstep+2*frame+1n} {0.6-l3/2}
+ {levelstep+3*frame} {0.6-l3/2} {levelstep+3*frame+1n} {0.6-l4/2}
+ {levelstep+4*frame} {0.6-l4/2} {levelstep+4*frame+1n} {0.6-l5/2})

.save v(sar_p) v(sar_n) v(vinp) v(vinn) v(seq_sample) v(seq_hold)
.tran 100p {th1 + 5*frame + 7.5*period + 5n}

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(seq_sample)
let hold = v(seq_hold)
let outd = v(sar_p) - v(sar_n)
let vind = v(vinp) - v(vinn)
wrdata function.dat sample hold outd vind
.endc
.end
