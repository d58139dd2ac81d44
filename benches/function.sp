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

.save v(kept_p) v(kept_n) v(bottom_p) v(top_p) v(bottom_n) v(top_n) v(xsar.late) v(vinp) v(vinn) v(seq_sample) v(seq_hold)
.tran 250p {th1 + 5*frame + 9*period} 0 250p

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(seq_sample)
let hold = v(seq_hold)
let late = v(xsar.late)
let outd = v(kept_p) - v(kept_n)
let outd_dac = v(bottom_p) - v(top_p) - v(bottom_n) + v(top_n)
let vind = v(vinp) - v(vinn)
wrdata function.dat sample late hold outd outd_dac vind
.endc
.end
