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
* th_bias
.subckt th_bias vbn vbp vbcm vpre vdda vssa
.ends
