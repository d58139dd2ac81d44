* Power bench body: fast frames, one long frame, then fast frames, tone at the input
.include ../cells/th_core.spice
.include harness.inc

* The including deck sets longest: the long frame is a slow one (1.25 MS/s) after 1 us of fast
* frames, or with longest = 1 a slowest one (156.25 kS/s) straight after the first hold, so the two
* runs can go side by side. Its rate is set at k = 10.5 of the frame before, mid-cycle, taken at
* hold tlong and set back at k = 10.5 of the long frame.
.param long_cycles={longest > 0.5 ? 1024 : 128}
.param lead_frames={longest > 0.5 ? 1 : 9}
.param tlong={th1 + lead_frames*frame}
.param tset={tlong - frame + 10.5*period} tback={tlong + 10.5*period}
.param tslow={longest > 0.5 ? 1 : tset} slow_after=1 tslow_back={longest > 0.5 ? 2 : tback}
.param tslowest={longest > 0.5 ? tset : 1} slowest_after=1 tslowest_back={longest > 0.5 ? tback : 2}
.param tone={13/32*10meg}
vinp vinp_s 0 sin(0.6 0.225 {tone} 0 0 0)
vinn vinn_s 0 sin(0.6 0.225 {tone} 0 0 180)

.save v(seq_hold) v(seq_ota_on) v(vdda) i(vdda) i(vcm_src) i(vcmi_src)
.tran 250p {tlong + (long_cycles + 5*16)*period + 10n} 0 250p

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
