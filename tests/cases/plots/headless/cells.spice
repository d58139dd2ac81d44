* The cells of bench step
* th_caps
.subckt th_caps sum_p plate_p sum_n plate_n vssa
.ends
* th_ota
.subckt th_ota inp inn outp outn cmfb on on_b hold hold_b vbn vbp vpre vdda vssa
.ends
