* th_cmfb: switched-capacitor common-mode feedback
.subckt th_cmfb outp outn cmfb vcm vbcm clear clear_b vdda vssa

* sense capacitors, bottom plates on the outputs
xc_sp cmfb outp cap_cmim w=18.3u l=18.3u $ 0.5 pF, sense gain near 0.75 against the load gates
xc_sn cmfb outn cap_cmim w=18.3u l=18.3u $ 0.5 pF, sense gain near 0.75 against the load gates

* cmfb reset to vbcm while clear is high
xrs_n cmfb clear vbcm vssa sg13_lv_nmos w=4u l=0.5u $ long channel, vbcm sits mid-rail
xrs_p cmfb clear_b vbcm vdda sg13_lv_pmos w=8u l=0.5u $ long channel, vbcm sits mid-rail

* output-side plates refreshed to vcm while clear is high
xrf_np outp clear vcm vssa sg13_lv_nmos w=1u l=0.5u $ 0.5 um channel, mid-rail at ss_cold
xrf_pp outp clear_b vcm vdda sg13_lv_pmos w=2u l=0.5u $ 0.5 um channel, mid-rail at ss_cold
xrf_nn outn clear vcm vssa sg13_lv_nmos w=1u l=0.5u $ 0.5 um channel, mid-rail at ss_cold
xrf_pn outn clear_b vcm vdda sg13_lv_pmos w=2u l=0.5u $ 0.5 um channel, mid-rail at ss_cold
.ends
