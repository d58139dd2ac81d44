Step: zero, then -0.5 V and +0.5 V twice, the second +0.5 V hold stretched
.include ../cells/th_core.spice
.include harness.inc

* The third hold takes +0.5 V from the SAR's -0.5 V and is judged. The fifth repeats the fourth and
* third and gives the final value: the clock stops high after the rising edge of k = 7, so the
* output settles on for 200 ns before sample falls and the SAR keeps it.
.param th5={th1 + 4*frame}
.param tstop={th5 + 7*period + 1.5n} tresume={tstop + 32*period}
.param tin2={th1 + 9*period} tin3={th1 + frame + 9*period} tin4={tin3 + frame} tin5={tin4 + frame}

vinp vinp_s 0 pwl(0 0.6 {tin2} 0.6 {tin2+1n} 0.35 {tin3} 0.35 {tin3+1n} 0.85 {tin4} 0.85 {tin4+1n} 0.35
+ {tin5} 0.35 {tin5+1n} 0.85)
vinn vinn_s 0 pwl(0 0.6 {tin2} 0.6 {tin2+1n} 0.85 {tin3} 0.85 {tin3+1n} 0.35 {tin4} 0.35 {tin4+1n} 0.85
+ {tin5} 0.85 {tin5+1n} 0.35)

.save v(kept_p) v(kept_n) v(bottom_p) v(top_p) v(bottom_n) v(top_n) v(xsar.late) v(voutp) v(voutn) v(seq_sample) v(seq_hold)
+ v(seq_ota_on) v(xcore.vbp)
.tran 250p {th5 + 41*period} 0 250p

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(seq_sample)
let late = v(xsar.late)
let hold = v(seq_hold)
let outd = v(kept_p) - v(kept_n)
let outd_dac = v(bottom_p) - v(top_p) - v(bottom_n) + v(top_n)
let outd_core = v(voutp) - v(voutn)
let outcm = (v(voutp) + v(voutn))/2
let ota_on = v(seq_ota_on)
let vbp = v(xcore.vbp)
wrdata step.dat sample late hold outd outd_dac outd_core outcm ota_on vbp
.endc
.end
