Over-range: the frame after a rail-to-rail sample against the frame after a full-scale one
.include ../cells/th_core.spice
.include harness.inc

* One level a frame from the first frame after reset on: 0, then rail to rail (vinp at vssa and
* vinn at vdda, a differential of -vdd, as a pin of the microcontroller can sit at either rail),
* +0.45 V judged, 0, the full-scale -0.5 V, and +0.45 V judged again. Levels are differential
* about 0.6 V except the rail-to-rail one, which the pins' own levels give.
.param levelstep={th1 + 9*period}
.param l0=0 l2=0.45 l3=0 l4=-0.5 l5=0.45

vinp vinp_s 0 pwl(0 {0.6+l0/2} {levelstep} {0.6+l0/2} {levelstep+1n} 0
+ {levelstep+1*frame} 0 {levelstep+1*frame+1n} {0.6+l2/2}
+ {levelstep+2*frame} {0.6+l2/2} {levelstep+2*frame+1n} {0.6+l3/2}
+ {levelstep+3*frame} {0.6+l3/2} {levelstep+3*frame+1n} {0.6+l4/2}
+ {levelstep+4*frame} {0.6+l4/2} {levelstep+4*frame+1n} {0.6+l5/2})
vinn vinn_s 0 pwl(0 {0.6-l0/2} {levelstep} {0.6-l0/2} {levelstep+1n} {vdd}
+ {levelstep+1*frame} {vdd} {levelstep+1*frame+1n} {0.6-l2/2}
+ {levelstep+2*frame} {0.6-l2/2} {levelstep+2*frame+1n} {0.6-l3/2}
+ {levelstep+3*frame} {0.6-l3/2} {levelstep+3*frame+1n} {0.6-l4/2}
+ {levelstep+4*frame} {0.6-l4/2} {levelstep+4*frame+1n} {0.6-l5/2})

.save v(kept_p) v(kept_n) v(bottom_p) v(top_p) v(bottom_n) v(top_n) v(xsar.late) v(voutp) v(voutn) v(seq_sample) v(seq_hold)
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
let outcm = (v(voutp) + v(voutn))/2
wrdata overrange.dat sample late hold outd outd_dac outcm
.endc
.end
