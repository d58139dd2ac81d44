Switched-capacitor CMFB with the second-stage load gates, common-mode and differential steps
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vssa vssa 0 0

* references behind 50 ohm
* th_bias alone puts vbcm 0.56 V below vdda at tt (0.58 V at ss_cold, 0.53 V at ff_hot).
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50
vvbcm vbcm_src 0 {vdd - 0.56}
rvbcm vbcm_src vbcm 50

* clear falls at 40 ns
vclear clear 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vclear_b clear_b 0 pwl(0 0 40n 0 40.1n {vdd})

* outputs: +50 mV common mode at 60 ns, +100 mV differential at 80 ns
voutp outp_src 0 pwl(0 0.6 60n 0.6 60.1n 0.65 80n 0.65 80.1n 0.7)
voutn outn_src 0 pwl(0 0.6 60n 0.6 60.1n 0.65 80n 0.65 80.1n 0.6)
routp outp_src outp 50
routn outn_src outn 50

xdut outp outn cmfb vcm vbcm clear clear_b vdda vssa th_cmfb

* second-stage PMOS loads and the cmfb route
xload_p drain_p cmfb vdda vdda sg13_lv_pmos w=48u l=0.4u ng=20
xload_n drain_n cmfb vdda vdda sg13_lv_pmos w=48u l=0.4u ng=20
vdrain_p drain_p 0 0.6
vdrain_n drain_n 0 0.6
cw_cmfb cmfb vssa 20f

.control
tran 10p 100n 0 20p

* levels before and after each step
meas tran reset_level find v(cmfb) at=39.9n
meas tran supply find v(vdda) at=39.9n
meas tran held_level find v(cmfb) at=59.9n
meas tran cm_level find v(cmfb) at=79.9n
meas tran dm_level find v(cmfb) at=99.9n
meas tran cm_before find v(outp) at=59.9n
meas tran outn_before find v(outn) at=59.9n
meas tran cm_after find v(outp) at=79.9n
meas tran outn_after find v(outn) at=79.9n

* drift of the floating node, taken over the same 20 ns
meas tran drift_start find v(cmfb) at=45n
let cm_before_avg = (cm_before + outn_before)/2
let cm_after_avg = (cm_after + outn_after)/2
let cm_gain = (cm_level - held_level)/(cm_after_avg - cm_before_avg)
let dm_gain_mv = (dm_level - cm_level)*1000
let injection_mv = (drift_start - reset_level)*1000
let drift_mv = (held_level - drift_start)*1000*20/15
let gap = supply - reset_level
echo "cm_gain = $&cm_gain"
echo "dm_gain_mv = $&dm_gain_mv"
echo "injection_mv = $&injection_mv"
echo "drift_mv = $&drift_mv"
echo "cmfb_gap = $&gap"
.endc
.end
