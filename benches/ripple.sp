Ripple: the step levels at 10 MS/s, without and then with 10 mVpp on vdda
.include ../cells/th_core.spice
.include harness.inc

* 10 mVpp at 50 MHz, the least-rejected frequency of the sweep at ss_cold (Supply ripple, Sweep)
.param ripple=0.01 fripple=50meg

* The sequencer's Icarus cannot run twice in one ngspice process, so a reset and a second run
* would leave every phase dead. One run holds both halves instead: ten frames without ripple,
* then the same ten with it. The ripple starts once the first half is read, and each half's
* last eight holds are judged, so each judged hold follows the same two levels in both halves.
.param tin={th1 + 9*period}
.param toff_start={th1 + 2*frame - 4*period} toff_stop={th1 + 9*frame + 12*period}
.param ton_start={th1 + 12*frame - 4*period} ton_stop={th1 + 19*frame + 16.5*period}
.csparam toff_start = {toff_start}
.csparam toff_stop = {toff_stop}
.csparam ton_start = {ton_start}
.csparam ripple_amplitude = {ripple/2}
.csparam ripple_hz = {fripple}

* levels of holds 1 to 10 and again of 11 to 20: +0.5, -0.5, then the judged
* 0, -0.5, +0.5, -0.5, +0.5, 0, +0.5, -0.5 V, each applied at the start of the track before its hold
vinp vinp_s 0 pwl(0 0.85 {tin} 0.85 {tin+1n} 0.35 {tin+1*frame} 0.35 {tin+1*frame+1n} 0.60
+ {tin+2*frame} 0.60 {tin+2*frame+1n} 0.35 {tin+3*frame} 0.35 {tin+3*frame+1n} 0.85
+ {tin+4*frame} 0.85 {tin+4*frame+1n} 0.35 {tin+5*frame} 0.35 {tin+5*frame+1n} 0.85
+ {tin+6*frame} 0.85 {tin+6*frame+1n} 0.60 {tin+7*frame} 0.60 {tin+7*frame+1n} 0.85
+ {tin+8*frame} 0.85 {tin+8*frame+1n} 0.35 {tin+9*frame} 0.35 {tin+9*frame+1n} 0.85
+ {tin+10*frame} 0.85 {tin+10*frame+1n} 0.35 {tin+11*frame} 0.35 {tin+11*frame+1n} 0.60
+ {tin+12*frame} 0.60 {tin+12*frame+1n} 0.35 {tin+13*frame} 0.35 {tin+13*frame+1n} 0.85
+ {tin+14*frame} 0.85 {tin+14*frame+1n} 0.35 {tin+15*frame} 0.35 {tin+15*frame+1n} 0.85
+ {tin+16*frame} 0.85 {tin+16*frame+1n} 0.60 {tin+17*frame} 0.60 {tin+17*frame+1n} 0.85
+ {tin+18*frame} 0.85 {tin+18*frame+1n} 0.35)
vinn vinn_s 0 pwl(0 0.35 {tin} 0.35 {tin+1n} 0.85 {tin+1*frame} 0.85 {tin+1*frame+1n} 0.60
+ {tin+2*frame} 0.60 {tin+2*frame+1n} 0.85 {tin+3*frame} 0.85 {tin+3*frame+1n} 0.35
+ {tin+4*frame} 0.35 {tin+4*frame+1n} 0.85 {tin+5*frame} 0.85 {tin+5*frame+1n} 0.35
+ {tin+6*frame} 0.35 {tin+6*frame+1n} 0.60 {tin+7*frame} 0.60 {tin+7*frame+1n} 0.35
+ {tin+8*frame} 0.35 {tin+8*frame+1n} 0.85 {tin+9*frame} 0.85 {tin+9*frame+1n} 0.35
+ {tin+10*frame} 0.35 {tin+10*frame+1n} 0.85 {tin+11*frame} 0.85 {tin+11*frame+1n} 0.60
+ {tin+12*frame} 0.60 {tin+12*frame+1n} 0.85 {tin+13*frame} 0.85 {tin+13*frame+1n} 0.35
+ {tin+14*frame} 0.35 {tin+14*frame+1n} 0.85 {tin+15*frame} 0.85 {tin+15*frame+1n} 0.35
+ {tin+16*frame} 0.35 {tin+16*frame+1n} 0.60 {tin+17*frame} 0.60 {tin+17*frame+1n} 0.35
+ {tin+18*frame} 0.35 {tin+18*frame+1n} 0.85)

* The run ends nine cycles after the last fall of sample, so the SAR's readout of hold 20 is in it.
.save v(kept_p) v(kept_n) v(xsar.late) v(voutp) v(voutn) v(seq_sample) v(seq_hold) v(vdda)
.tran 250p {ton_stop} 0 250p

.control
set wr_singlescale
set wr_vecnames

* the harness's sine, delayed to the end of the first half
alter @vdda_ripple[sin] = [ 0 $&ripple_amplitude $&ripple_hz $&toff_stop ]
run
set run_plot = $curplot
let sample = v(seq_sample)
let late = v(xsar.late)
let hold = v(seq_hold)
let outd = v(kept_p) - v(kept_n)
let outd_core = v(voutp) - v(voutn)
let supply = v(vdda)
let points = length(time)

* each half into a plot of its own
let off_first = floor(points - mean(time ge toff_start)*points + 0.5)
let off_last = floor(points - mean(time gt toff_stop)*points + 0.5) - 1
let on_first = floor(points - mean(time ge ton_start)*points + 0.5)
let on_last = points - 1
set off_first = $&off_first
set off_last = $&off_last
set on_first = $&on_first
set on_last = $&on_last

setplot new
let time = {$run_plot}.time[$off_first, $off_last]
let sample = {$run_plot}.sample[$off_first, $off_last]
let late = {$run_plot}.late[$off_first, $off_last]
let hold = {$run_plot}.hold[$off_first, $off_last]
let outd = {$run_plot}.outd[$off_first, $off_last]
let outd_core = {$run_plot}.outd_core[$off_first, $off_last]
let supply = {$run_plot}.supply[$off_first, $off_last]
let vdda_ripple_off_mv = (vecmax(supply) - vecmin(supply))*1e3
echo "vdda_ripple_off_mv = $&vdda_ripple_off_mv"
wrdata ripple_off.dat sample late hold outd outd_core

setplot new
let time = {$run_plot}.time[$on_first, $on_last]
let sample = {$run_plot}.sample[$on_first, $on_last]
let late = {$run_plot}.late[$on_first, $on_last]
let hold = {$run_plot}.hold[$on_first, $on_last]
let outd = {$run_plot}.outd[$on_first, $on_last]
let outd_core = {$run_plot}.outd_core[$on_first, $on_last]
let supply = {$run_plot}.supply[$on_first, $on_last]
let vdda_ripple_on_mv = (vecmax(supply) - vecmin(supply))*1e3
echo "vdda_ripple_on_mv = $&vdda_ripple_on_mv"
wrdata ripple_on.dat sample late hold outd outd_core
.endc
.end
