* The cells of bench step
* th_caps, extracted by the project
* th_caps
.subckt th_caps sum_p plate_p sum_n plate_n vssa
X0 sum_n plate_n cap_cmim l=12.9u w=12.9u
.ends
* th_ota, extracted by the project
* th_ota
.subckt th_ota inp inn outp outn cmfb on on_b hold hold_b vbn vbp vpre vdda vssa
.ends
* th_cmfb, extracted by the project
* th_cmfb
.subckt th_cmfb outp outn cmfb vcm vbcm clear clear_b vdda vssa
.ends
* th_switches, extracted by the project
* th_switches
.subckt th_switches plate_p plate_n sum_p sum_n outp outn vcm vcmi clear clear_b track_early track_early_b hold hold_b vdda vssa
.ends
* th_bootswitch, extracted by the project
* th_bootswitch
.subckt th_bootswitch in out track track_b vdda vssa
.ends
* th_bias
.subckt th_bias vbn vbp vbcm vpre vdda vssa
.ends
