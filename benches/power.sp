Power: one slow frame after 1 us, then fast frames, with the tone at the input
.include ../cells/th_core.spice
.include harness.inc

* The rate pin falls during the second slow frame, so the third hold starts the fast frames.
.param slow=1 slow_after=0
.param tslow={th1 + frame + 10*period}
.param tone={13/32*10meg}
vinp vinp_s 0 sin(0.6 0.225 {tone} 0 0 0)
vinn vinn_s 0 sin(0.6 0.225 {tone} 0 0 180)

.save v(seq_hold) v(vdda) i(vdda) i(vcm_src) i(vcmi_src)
.tran 100p {th1 + 2*frame + 5*16*period + 10n}

.control
set wr_singlescale
set wr_vecnames
run
let hold = v(seq_hold)
let idd = i(vdda)
let pdd = v(vdda)*i(vdda)
let pcm = 0.6*i(vcm_src)
let pcmi = 0.25*i(vcmi_src)
wrdata power.dat hold idd pdd pcm pcmi
.endc
.end
