SFDR: 0.9 Vpp at bin 13 of 32 samples at 10 MS/s, two frames in
.include ../cells/th_core.spice
.include harness.inc

.param tone={13/32*10meg}
vinp vinp_s 0 sin(0.6 0.225 {tone} 0 0 0)
vinn vinn_s 0 sin(0.6 0.225 {tone} 0 0 180)

.save v(kept_p) v(kept_n) v(bottom_p) v(top_p) v(bottom_n) v(top_n) v(xsar.late) v(voutp) v(voutn) v(seq_sample) v(seq_hold) v(xcore.sum_p) v(xcore.sum_n)
.tran 250p {th1 + 33*frame + 9*period} 0 250p

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(seq_sample)
let hold = v(seq_hold)
let late = v(xsar.late)
let outd = v(kept_p) - v(kept_n)
let outd_dac = v(bottom_p) - v(top_p) - v(bottom_n) + v(top_n)
let outd_core = v(voutp) - v(voutn)
let sum_p = v(xcore.sum_p)
let sum_n = v(xcore.sum_n)
let outcm = (v(voutp) + v(voutn))/2
wrdata sfdr.dat sample late hold outd outd_dac outd_core sum_p sum_n outcm
.endc
.end
