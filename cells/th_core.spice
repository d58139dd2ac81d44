* Track-and-hold analog top level
.subckt th_core vinp vinn voutp voutn vcm vcmi track_in track_early_in hold_in ota_on_in vdda vssa

* switch drive
xdrv track_in track_early_in hold_in ota_on_in track track_b track_early track_early_b hold hold_b ota_on ota_on_b
+ vdda vssa th_drivers

* sampling network
xbootp vinp plate_p track track_b vdda vssa th_bootswitch
xbootn vinn plate_n track track_b vdda vssa th_bootswitch
xcaps sum_p plate_p sum_n plate_n th_caps
xsw plate_p plate_n sum_p sum_n voutp voutn vcm vcmi track track_b track_early track_early_b hold hold_b
+ vdda vssa th_switches

* amplifier, sum_p feeds the inverting input
xota sum_n sum_p voutp voutn cmfb ota_on ota_on_b hold hold_b vbn vbp vpre vdda vssa th_ota
xcmfb voutp voutn cmfb vcm vbcm track track_b vdda vssa th_cmfb
xbias vbn vbp vbcm vpre vdda vssa th_bias
.ends th_core
