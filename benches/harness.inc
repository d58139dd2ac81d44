* Whole-circuit harness: supplies, references, clock, sequencer, core and SAR input

* Defaults; a bench or a corner may override them. slow = 1 selects 1.25 MS/s and slowest = 1
* 156.25 kS/s, whatever slow is. th1 is the clock edge of the first hold after reset is released
* at trel: two synchroniser cycles, then a whole track from k = 8.
.param slow=0 slowest=0 period=6.25n trel=101.5n tstop=1 ramp_from=1 tramp=1n
.param cycles={slowest > 0.5 ? 1024 : slow > 0.5 ? 128 : 16}
.param frame={cycles*period}
.param th1={(ceil(trel/period) + cycles - 7)*period}

* A bench can move a rate pin to its after level from tslow to tslow_back (tslowest to
* tslowest_back for the other pin). The defaults lie beyond every run.
.param tslow=1 tslow_back=2 slow_after={slow}
.param tslowest=1 tslowest_back=2 slowest_after={slowest}

* supplies, ramping from ramp_from times their level
vdda vdda 0 pwl(0 {ramp_from*vdd} {tramp} {vdd})
vddd vddd 0 pwl(0 {ramp_from*vddd} {tramp} {vddd})

* references, 50 ohm and 10 pF, ramping with the supplies
vcm_src vcm_s 0 pwl(0 {ramp_from*0.6} {tramp} 0.6)
rcm vcm_s vcm 50
ccm vcm 0 10p
vcmi_src vcmi_s 0 pwl(0 {ramp_from*0.25} {tramp} 0.25)
rcmi vcmi_s vcmi 50
ccmi vcmi 0 10p

* 160 MHz clock with 100 ps edges, held high from tstop
vclk clk_free 0 pulse(0 {vddd} 0 100p 100p 3.025n {period})
bclk clk_s 0 v = time < {tstop} ? v(clk_free) : {vddd}
rclk clk_s clk 50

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

* SAR input on the logic supply, so it stays out of the analog power. Its capacitors keep their
* charge while sample is low, as a SAR's DAC does.
xsarinvp sample_b seq_sample vddd vddd sg13_lv_pmos w=2u l=0.13u
xsarinvn sample_b seq_sample 0 0 sg13_lv_nmos w=1u l=0.13u
xsar voutp voutn seq_sample sample_b sar_p sar_n vddd sar_input
.include sar.inc

* The ADC's reset clears its DAC to vcm, so the first hold after power-up starts from there.
xsarrstinvp reset rst_n vddd vddd sg13_lv_pmos w=1u l=0.13u
xsarrstinvn reset rst_n 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsarrstp sar_p reset sar_ref 0 sg13_lv_nmos w=2u l=0.5u
xsarrstn sar_n reset sar_ref 0 sg13_lv_nmos w=2u l=0.5u
vsar_ref sar_ref 0 pwl(0 {ramp_from*0.6} {tramp} 0.6)
