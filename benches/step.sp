Step: zero, then a held -0.5 V, then +0.5 V with its hold stretched
.include ../cells/th_core.spice
.include harness.inc

* The clock stops high after the rising edge of k = 7 of the third hold, so sample never falls
* there and the output settles on for 200 ns.
.param th3={th1 + 2*frame}
.param tstop={th3 + 7*period + 1.5n}
.param tin2={th1 + 9*period} tin3={th1 + frame + 9*period}

vinp vinp_s 0 pwl(0 0.6 {tin2} 0.6 {tin2+1n} 0.35 {tin3} 0.35 {tin3+1n} 0.85)
vinn vinn_s 0 pwl(0 0.6 {tin2} 0.6 {tin2+1n} 0.85 {tin3} 0.85 {tin3+1n} 0.35)

.save v(sar_p) v(sar_n) v(voutp) v(voutn) v(seq_sample) v(seq_hold) v(seq_ota_on) v(xcore.vbp)
.tran 100p {th3 + 7.5*period + 210n}

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(seq_sample)
let hold = v(seq_hold)
let outd = v(sar_p) - v(sar_n)
let outd_core = v(voutp) - v(voutn)
let outcm = (v(voutp) + v(voutn))/2
let ota_on = v(seq_ota_on)
let vbp = v(xcore.vbp)
wrdata step.dat sample hold outd outd_core outcm ota_on vbp
.endc
.end
