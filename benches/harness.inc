* Whole-circuit harness: supplies, references, clock, sequencer, core and SAR input

* Defaults; a bench or a corner may override them. slow = 1 selects 1.25 MS/s and slowest = 1
* 156.25 kS/s, whatever slow is. th1 is the clock edge of the first hold after reset is released
* at trel: two synchroniser cycles, then a whole track from k = 8.
.param slow=0 slowest=0 period=6.25n trel=26.5n tstop=1 ramp_from=1 tramp=1n
.param cycles={slowest > 0.5 ? 1024 : slow > 0.5 ? 128 : 16}
.param frame={cycles*period}
.param th1={(ceil(trel/period) + cycles - 7)*period}

* A bench can move a rate pin to its after level from tslow to tslow_back (tslowest to
* tslowest_back for the other pin). The defaults lie beyond every run.
.param tslow=1 tslow_back=2 slow_after={slow}
.param tslowest=1 tslowest_back=2 slowest_after={slowest}

* supplies, ramping from ramp_from times their level; ripple puts a sine of that peak-to-peak
* amplitude and frequency fripple on vdda
.param ripple=0 fripple=24meg
vdda vdda_ramp 0 pwl(0 {ramp_from*vdd} {tramp} {vdd})
vdda_ripple vdda vdda_ramp sin(0 {ripple/2} {fripple})
vddd vddd 0 pwl(0 {ramp_from*vddd} {tramp} {vddd})

* references, 50 ohm and 10 pF, ramping with the supplies
vcm_src vcm_s 0 pwl(0 {ramp_from*0.6} {tramp} 0.6)
rcm vcm_s vcm 50
ccm vcm 0 10p
vcmi_src vcmi_s 0 pwl(0 {ramp_from*0.25} {tramp} 0.25)
rcmi vcmi_s vcmi 50
ccmi vcmi 0 10p

* 160 MHz clock, held high from tstop to tresume, which a bench places a whole number of cycles
* later. The clock is digital, from an oscillator straight into the sequencer, with its rising
* edges at n*period - 0.05 ns: with the co-simulation's 300 ps (cosim.inc), the phases leave the
* sequencer at n*period + 0.25 ns, as they did with the earlier analog clock, bridged with 100 ps
* edges, and a 100 ps co-simulation delay. An analog clock sets a breakpoint at each of its edges,
* and the short steps after them took about 40% of the time points of a quiet frame.
.param tresume=2
vclk_control clk_control 0 0
aclk clk_control clk_free clock
.model clock d_osc(cntl_array=[0 1] freq_array=[{1/period} {1/period}] duty_cycle=0.5
+ init_phase={180 + 360*0.05n/period} rise_delay=1e-15 fall_delay=1e-15)
vclk_stop clk_stop_s 0 pwl(0 0 {tstop} 0 {tstop+100p} {vddd} {tresume} {vddd} {tresume+100p} 0)
aclk_stop [clk_stop_s] [clk_stop] seq_adc
aclk_hold [clk_free clk_stop] seq_clk_d clock_hold
.model clock_hold d_or(rise_delay=1e-15 fall_delay=1e-15)

* reset and rate pins (slow is rate[0], slowest rate[1])
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+100p} {vddd})
rrst rst_s rst_n 50
vslow slow_s 0 pwl(0 {slow*vddd} {tslow} {slow*vddd} {tslow+100p} {slow_after*vddd}
+ {tslow_back} {slow_after*vddd} {tslow_back+100p} {slow*vddd})
rslow slow_s slow 50
vslowest slowest_s 0 pwl(0 {slowest*vddd} {tslowest} {slowest*vddd} {tslowest+100p} {slowest_after*vddd}
+ {tslowest_back} {slowest_after*vddd} {tslowest_back+100p} {slowest*vddd})
rslowest slowest_s slowest 50

.include cosim.inc

* input pins behind 50 ohm; the bench drives vinp_s and vinn_s
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xcore vinp vinn voutp voutn vcm vcmi seq_track seq_track_early seq_hold seq_ota_on seq_clear vdda 0 th_core

* SAR input on the logic supply, so it stays out of the analog power, with its common mode from
* 50 ohm and 10 pF. Its capacitors keep their charge while sample is low, as a SAR's DAC does.
vsar_cm sar_cm_s 0 pwl(0 {ramp_from*0.6} {tramp} 0.6)
rsar_cm sar_cm_s sar_cm 50
csar_cm sar_cm 0 10p
xsar voutp voutn seq_sample sar_cm bottom_p top_p bottom_n top_n vddd sar_input
.include sar.inc

* readout of the kept charge, read from the fall of hold (k = 8) to the rise of clear (k = 8.5),
* when hold, track, clear, ota_on and sample are all low, and restored while track is high. Its
* reference ramps with the supplies, since at 0.6 V on unpowered SAR switches it forward-biases
* their wells and the operating point falls back to a transient one.
vsar_read_ref sar_read_ref 0 pwl(0 {ramp_from*0.6} {tramp} 0.6)
bsar_read sar_read 0 v = (1 - v(seq_hold)/{vddd})*(1 - v(seq_track)/{vddd})*(1 - v(seq_clear)/{vddd})
+ *(1 - v(seq_ota_on)/{vddd})*(1 - v(seq_sample)/{vddd})
bsar_restore sar_restore 0 v = v(seq_track)/{vddd}
bsar_reset sar_reset 0 v = v(seq_sample)/{vddd}
xsar_charge bottom_p top_p bottom_n top_n sar_read_ref sar_read sar_restore sar_reset kept_p kept_n sar_charge

* The ADC's reset clears its DAC to its common mode, so the first hold after power-up starts there.
xsarrstinvp reset rst_n vddd vddd sg13_lv_pmos w=1u l=0.13u
xsarrstinvn reset rst_n 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsarrst_bp bottom_p reset sar_cm 0 sg13_lv_nmos w=2u l=0.5u
xsarrst_tp top_p reset sar_cm 0 sg13_lv_nmos w=2u l=0.5u
xsarrst_bn bottom_n reset sar_cm 0 sg13_lv_nmos w=2u l=0.5u
xsarrst_tn top_n reset sar_cm 0 sg13_lv_nmos w=2u l=0.5u
