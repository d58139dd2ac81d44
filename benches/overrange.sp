Over-range: the frame after a sample beyond full scale against the frame after a full-scale one
.include ../cells/th_core.spice
.include harness.inc

* One level a frame from the first frame after reset on: 0, then 1.6 V differential (60% over the
* 1.0 Vpp full scale), +0.45 V judged, 0, the full-scale -0.5 V, and +0.45 V judged again.
.param levelstep={th1 + 9*period}
.param l0=0 l1=-0.8 l2=0.45 l3=0 l4=-0.5 l5=0.45

vinp vinp_s 0 pwl(0 {0.6+l0/2} {levelstep} {0.6+l0/2} {levelstep+1n} {0.6+l1/2}
+ {levelstep+1*frame} {0.6+l1/2} {levelstep+1*frame+1n} {0.6+l2/2}
+ {levelstep+2*frame} {0.6+l2/2} {levelstep+2*frame+1n} {0.6+l3/2}
+ {levelstep+3*frame} {0.6+l3/2} {levelstep+3*frame+1n} {0.6+l4/2}
+ {levelstep+4*frame} {0.6+l4/2} {levelstep+4*frame+1n} {0.6+l5/2})
vinn vinn_s 0 pwl(0 {0.6-l0/2} {levelstep} {0.6-l0/2} {levelstep+1n} {0.6-l1/2}
+ {levelstep+1*frame} {0.6-l1/2} {levelstep+1*frame+1n} {0.6-l2/2}
+ {levelstep+2*frame} {0.6-l2/2} {levelstep+2*frame+1n} {0.6-l3/2}
+ {levelstep+3*frame} {0.6-l3/2} {levelstep+3*frame+1n} {0.6-l4/2}
+ {levelstep+4*frame} {0.6-l4/2} {levelstep+4*frame+1n} {0.6-l5/2})

.save v(sar_p) v(sar_n) v(voutp) v(voutn) v(seq_sample) v(seq_hold)
.tran 100p {th1 + 5*frame + 7.5*period + 5n}

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(seq_sample)
let hold = v(seq_hold)
let outd = v(sar_p) - v(sar_n)
let outcm = (v(voutp) + v(voutn))/2
wrdata overrange.dat sample hold outd outcm
.endc
.end
