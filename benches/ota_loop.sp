Loop gain of th_ota in the hold configuration, with the drawn blocks only

xota gp gn voutp voutn cmfb_g on on_b hold hold_b vbn vbp vpre vdda 0 th_ota
xcmfb voutp voutn cmfb_s vcm vbcm clear clear_b vdda 0 th_cmfb
xcaps sum_p plate_p sum_n plate_n 0 th_caps

* bias lines
* Each line gets the current that th_bias gives it at the corner (the corner's bias_* parameters)
* into a diode of th_bias's own size. The currents must follow the corner: with the tt currents at
* ss_cold this bench gives 60.9 deg instead of 71.7 deg, and with the ff_hot currents at
* ff_passives_slow 53.5 deg instead of 59.3 deg. Only vbp keeps its decoupling, since vpre and vbcm
* reach nothing but switches that are off in the hold.

* vbn, the core diode
ibias_n vdda vbn {bias_n}
xbias_n vbn vbn 0 0 sg13_lv_nmos w=4u l=2u

* vbp, the copy of the tail and its switch
ibias_p vbp 0 {bias_p}
xbias_p vbp vbp bias_ps vdda sg13_lv_pmos w=80u l=2u ng=10
xbias_ps bias_ps 0 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=10
xc_bias_p vbp vdda cap_cmim w=18u l=18u

* vpre, the first-stage load replica and its switch
ipre vdda vpre {bias_pre}
xpre1 vpre vpre pre1 0 sg13_lv_nmos w=2.4u l=0.8u
xpre2 pre1 vpre pre2 0 sg13_lv_nmos w=2.4u l=0.8u
xpre3 pre2 vpre pre_s 0 sg13_lv_nmos w=2.4u l=0.8u
xpre_s pre_s vdda 0 0 sg13_lv_nmos w=0.4u l=0.13u

* vbcm, the second-stage load replica and its switch
ibcm vbcm 0 {bias_cm}
xbcm vbcm vbcm bcm_s vdda sg13_lv_pmos w=2.4u l=0.4u
xbcm_s bcm_s 0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u

* hold-configuration switches of th_switches
xsum_p sum_p off vcmi 0 sg13_lv_nmos w=6u l=0.13u
xsum_n sum_n off vcmi 0 sg13_lv_nmos w=6u l=0.13u
xdummy_p sum_p off_b sum_p 0 sg13_lv_nmos w=3u l=0.13u
xdummy_n sum_n off_b sum_n 0 sg13_lv_nmos w=3u l=0.13u
xflip_np plate_p hold voutp 0 sg13_lv_nmos w=24u l=0.5u ng=4
xflip_pp plate_p hold_b voutp vdda sg13_lv_pmos w=24u l=0.3u ng=4
xflip_nn plate_n hold voutn 0 sg13_lv_nmos w=24u l=0.5u ng=4
xflip_pn plate_n hold_b voutn vdda sg13_lv_pmos w=24u l=0.3u ng=4
xreset_np voutp clear vcm 0 sg13_lv_nmos w=60u l=0.5u ng=10
xreset_pp voutp clear_b vcm vdda sg13_lv_pmos w=60u l=0.3u ng=10
xreset_nn voutn clear vcm 0 sg13_lv_nmos w=60u l=0.5u ng=10
xreset_pn voutn clear_b vcm vdda sg13_lv_pmos w=60u l=0.3u ng=10
cplate_p plate_p 0 10f
cplate_n plate_n 0 10f

* routes between the blocks, th_wires' estimates
cw_outp voutp 0 20f
cw_outn voutn 0 20f
cw_sum_p sum_p 0 8f
cw_sum_n sum_n 0 8f
cw_cmfb cmfb_s 0 20f

* sources, SAR input, loop breaks and the analysis
.include loop_gain.inc
.end
