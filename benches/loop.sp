Loop gain of the OTA in the hold configuration, differential and common mode

xbias vbn vbp vbcm vpre vdda 0 th_bias
xota gp gn voutp voutn cmfb_g on on_b hold hold_b vbn vbp vpre vdda 0 th_ota
xcmfb voutp voutn cmfb_s vcm vbcm clear clear_b vdda 0 th_cmfb
xcaps sum_p plate_p sum_n plate_n 0 th_caps
xsw plate_p plate_n sum_p sum_n voutp voutn vcm vcmi clear clear_b off off_b hold hold_b vdda 0 th_switches

* wiring between the blocks, as in th_core
xwires voutp voutn sum_p sum_n cmfb_s 0 th_wires
.include ../cells/th_core.spice

* sources, SAR input, loop breaks and the analysis
.include loop_gain.inc
.end
