* Track-and-hold analog top level
.subckt th_core vinp vinn voutp voutn vcm vcmi track_in track_early_in hold_in ota_on_in clear_in vdda vssa

* switch drive
xdrv track_in track_early_in hold_in ota_on_in clear_in track track_b track_early track_early_b hold hold_b
+ ota_on ota_on_b clear clear_b vdda vssa th_drivers

* sampling network
xbootp vinp plate_p track track_b vdda vssa th_bootswitch
xbootn vinn plate_n track track_b vdda vssa th_bootswitch
xcaps sum_p plate_p sum_n plate_n vssa th_caps
xsw plate_p plate_n sum_p sum_n voutp voutn vcm vcmi clear clear_b track_early track_early_b hold hold_b
+ vdda vssa th_switches

* amplifier, sum_p feeds the inverting input
xota sum_n sum_p voutp voutn cmfb ota_on ota_on_b hold hold_b vbn vbp vpre vdda vssa th_ota
xcmfb voutp voutn cmfb vcm vbcm clear clear_b vdda vssa th_cmfb
xbias vbn vbp vbcm vpre vdda vssa th_bias

* wiring between the blocks
xwires voutp voutn sum_p sum_n cmfb vssa th_wires
.ends th_core

* Estimated routes between the blocks of th_core, shared with the loop bench
.subckt th_wires outp outn sum_p sum_n cmfb vssa

* routes between blocks, estimates
cw_outp outp vssa 20f $ OTA to flip, reset, CMFB and the SAR pins
cw_outn outn vssa 20f
cw_sum_p sum_p vssa 8f $ hold capacitors to the OTA and the summing-node switch
cw_sum_n sum_n vssa 8f
cw_cmfb cmfb vssa 20f $ CMFB to both PMOS loads
.ends th_wires
