SFDR: 0.9 Vpp at bin 13 of 32 samples at 10 MS/s, two frames in
.include ../cells/th_core.spice
.include harness.inc

.param tone={13/32*10meg}
vinp vinp_s 0 sin(0.6 0.225 {tone} 0 0 0)
vinn vinn_s 0 sin(0.6 0.225 {tone} 0 0 180)

.save v(sar_p) v(sar_n) v(voutp) v(voutn) v(seq_sample) v(seq_hold) v(xcore.sum_p) v(xcore.sum_n)
.tran 100p {th1 + 33*frame + 7.5*period + 3n}

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(seq_sample)
let hold = v(seq_hold)
let outd = v(sar_p) - v(sar_n)
let sum_p = v(xcore.sum_p)
let sum_n = v(xcore.sum_n)
let outcm = (v(voutp) + v(voutn))/2
wrdata sfdr.dat sample hold outd sum_p sum_n outcm
.endc
.end
