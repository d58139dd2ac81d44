Power: fast frames for 1 us, one slowest frame, one slow frame, then fast frames, tone at the input
.include ../cells/th_core.spice
.include harness.inc

* Each rate is set at k = 10.5 of the frame before, mid-cycle, and taken at the next frame start.
* The slowest frame starts at hold tlong, the slow frame 1024 cycles later and the fast frames
* 128 cycles after that.
.param tlong={th1 + 9*frame}
.param tslowest={th1 + 8*frame + 10.5*period} slowest_after=1 tslowest_back={tlong + 10.5*period}
.param tslow={tlong + 10.5*period} slow_after=1 tslow_back={tlong + 1034.5*period}
.param tone={13/32*10meg}
vinp vinp_s 0 sin(0.6 0.225 {tone} 0 0 0)
vinn vinn_s 0 sin(0.6 0.225 {tone} 0 0 180)

.save v(seq_hold) v(seq_ota_on) v(vdda) i(vdda) i(vcm_src) i(vcmi_src)
.tran 100p {tlong + (1024 + 128 + 5*16)*period + 10n}

.control
set wr_singlescale
set wr_vecnames
run
let hold = v(seq_hold)
let ota_on = v(seq_ota_on)
let idd = i(vdda)
let pdd = v(vdda)*i(vdda)
let pcm = 0.6*i(vcm_src)
let pcmi = 0.25*i(vcmi_src)
wrdata power.dat hold ota_on idd pdd pcm pcmi
.endc
.end
