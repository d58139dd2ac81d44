Transfer: held values of seven DC levels and of two ramps through zero, 10 MS/s
.include ../cells/th_core.spice
.include harness.inc

* Holds 0 and 1 take zero. Holds 2 to 8 take the levels, each set at k = 9 of the frame before.
* Holds 9 and 10 take a ramp of slope +rate and -rate that crosses zero at k = N - 1.5 plus skew,
* where the model's track_early falls (th_record_tb.sv), 0.15 ns before the bench's bridged
* track_early crosses half the supply, so their difference gives the delay from that instant to the
* instant that the hold takes.
.param rate=10meg
.param skew=0.15n
.param set={th1 + 9*period + 1*frame}
.param cross9={th1 + 9*frame - 1.5*period + skew} cross10={th1 + 10*frame - 1.5*period + skew}
.param lead9={cross9 - (set + 7*frame + 1n)} lead10={cross10 - (set + 8*frame + 1n)}
.param l2=-0.45 l3=-0.3 l4=-0.15 l5=0 l6=0.15 l7=0.3 l8=0.45

vinp vinp_s 0 pwl(0 0.6 {set} 0.6 {set+1n} {0.6+(l2)/2} {set+1*frame} {0.6+(l2)/2}
+ {set+1*frame+1n} {0.6+(l3)/2} {set+2*frame} {0.6+(l3)/2} {set+2*frame+1n} {0.6+(l4)/2} {set+3*frame} {0.6+(l4)/2}
+ {set+3*frame+1n} {0.6+(l5)/2} {set+4*frame} {0.6+(l5)/2} {set+4*frame+1n} {0.6+(l6)/2} {set+5*frame} {0.6+(l6)/2}
+ {set+5*frame+1n} {0.6+(l7)/2} {set+6*frame} {0.6+(l7)/2} {set+6*frame+1n} {0.6+(l8)/2} {set+7*frame} {0.6+(l8)/2}
+ {set+7*frame+1n} {0.6+(-rate*lead9)/2} {cross9+10n} {0.6+(rate*10n)/2} {set+8*frame} {0.6+(rate*10n)/2} {set+8*frame+1n} {0.6+(rate*lead10)/2}
+ {cross10+10n} {0.6+(-rate*10n)/2})
vinn vinn_s 0 pwl(0 0.6 {set} 0.6 {set+1n} {0.6-(l2)/2} {set+1*frame} {0.6-(l2)/2}
+ {set+1*frame+1n} {0.6-(l3)/2} {set+2*frame} {0.6-(l3)/2} {set+2*frame+1n} {0.6-(l4)/2} {set+3*frame} {0.6-(l4)/2}
+ {set+3*frame+1n} {0.6-(l5)/2} {set+4*frame} {0.6-(l5)/2} {set+4*frame+1n} {0.6-(l6)/2} {set+5*frame} {0.6-(l6)/2}
+ {set+5*frame+1n} {0.6-(l7)/2} {set+6*frame} {0.6-(l7)/2} {set+6*frame+1n} {0.6-(l8)/2} {set+7*frame} {0.6-(l8)/2}
+ {set+7*frame+1n} {0.6-(-rate*lead9)/2} {cross9+10n} {0.6-(rate*10n)/2} {set+8*frame} {0.6-(rate*10n)/2} {set+8*frame+1n} {0.6-(rate*lead10)/2}
+ {cross10+10n} {0.6-(-rate*10n)/2})

.save v(kept_p) v(kept_n) v(bottom_p) v(top_p) v(bottom_n) v(top_n) v(xsar.late) v(seq_sample) v(seq_hold)
.tran 250p {th1 + 10*frame + 9*period} 0 250p

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(seq_sample)
let hold = v(seq_hold)
let late = v(xsar.late)
let outd = v(kept_p) - v(kept_n)
let outd_dac = v(bottom_p) - v(top_p) - v(bottom_n) + v(top_n)
wrdata transfer.dat sample late hold outd outd_dac
.endc
.end
