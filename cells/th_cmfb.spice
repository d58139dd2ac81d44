* th_cmfb: switched-capacitor common-mode feedback
.subckt th_cmfb outp outn cmfb vcm vbcm track track_b vdda vssa

* sense capacitors, bottom plates on the outputs
xc_sp cmfb outp cap_cmim w=11.6u l=11.6u $ 0.2 pF, large against the load gates for CM loop gain
xc_sn cmfb outn cap_cmim w=11.6u l=11.6u $ 0.2 pF, large against the load gates for CM loop gain
cp_sp outp vssa 20f $ plate to substrate
cp_sn outn vssa 20f $ plate to substrate

* cmfb reset to vbcm in track
xrs_n cmfb track vbcm vssa sg13_lv_nmos w=4u l=0.5u $ long channel, vbcm sits mid-rail
xrs_p cmfb track_b vbcm vdda sg13_lv_pmos w=8u l=0.5u $ long channel, vbcm sits mid-rail

* output-side plates refreshed to vcm in track
xrf_np outp track vcm vssa sg13_lv_nmos w=1u l=0.5u $ 0.5 um channel, mid-rail at ss_cold
xrf_pp outp track_b vcm vdda sg13_lv_pmos w=2u l=0.5u $ 0.5 um channel, mid-rail at ss_cold
xrf_nn outn track vcm vssa sg13_lv_nmos w=1u l=0.5u $ 0.5 um channel, mid-rail at ss_cold
xrf_pn outn track_b vcm vdda sg13_lv_pmos w=2u l=0.5u $ 0.5 um channel, mid-rail at ss_cold

* wire
cw_cmfb cmfb vssa 20f $ runs to both PMOS loads
.ends
