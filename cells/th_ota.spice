* th_ota: gated two-stage Miller OTA with PMOS input and preset first stage
.subckt th_ota inp inn outp outn cmfb on on_b hold hold_b vbn vbp vpre vdda vssa

* tail
* In hold the output common mode reaches the pair's sources through the hold capacitors. A tail
* with little output resistance turns that into first-stage current, which closes a positive loop
* around the CMFB. The 2 um channel weakens that loop.
xsw_tail tail_s on_b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=10 $ about 10 mV at the tail current
xm_tail tail vbp tail_s vdda sg13_lv_pmos w=80u l=2u ng=10 $ 10 times the bias unit, 0.35 V left at ss_cold, long for output resistance

* input pair, n-well on the common source
xm_inp d1p inp tail tail sg13_lv_pmos w=48u l=0.7u ng=8 $ W L 34 um2 for offset, gm/Id 17 at tt
xm_inn d1n inn tail tail sg13_lv_pmos w=48u l=0.7u ng=8 $ W L 34 um2 for offset, gm/Id 17 at tt

* first-stage loads
* Three 0.8 um devices in series act as one long load of W L 58 um2, yet keep the threshold of
* the 0.8 um second-stage devices, so the second-stage current tracks the load current at every corner.
xm_ldp1 d1p g1 stp1 vssa sg13_lv_nmos w=24u l=0.8u ng=10 $ upper segment, 21 uA, gm ratio to the pair near 0.6
xm_ldp2 stp1 g1 stp2 vssa sg13_lv_nmos w=24u l=0.8u ng=10 $ middle segment
xm_ldp3 stp2 g1 ld_sp vssa sg13_lv_nmos w=24u l=0.8u ng=10 $ lower segment
xm_ldn1 d1n g1 stn1 vssa sg13_lv_nmos w=24u l=0.8u ng=10 $ upper segment, 21 uA, gm ratio to the pair near 0.6
xm_ldn2 stn1 g1 stn2 vssa sg13_lv_nmos w=24u l=0.8u ng=10 $ middle segment
xm_ldn3 stn2 g1 ld_sn vssa sg13_lv_nmos w=24u l=0.8u ng=10 $ lower segment
xsw_ldp ld_sp on vssa vssa sg13_lv_nmos w=2u l=0.13u ng=5 $ 21 uA at under 10 mV
xsw_ldn ld_sn on vssa vssa sg13_lv_nmos w=2u l=0.13u ng=5 $ 21 uA at under 10 mV

* cross-coupled pair
xm_xp d1p d1n ld_sp vssa sg13_lv_nmos w=0.36u l=3u $ gm cancels part of the first-stage output conductance, about 1 uA
xm_xn d1n d1p ld_sn vssa sg13_lv_nmos w=0.36u l=3u $ gm cancels part of the first-stage output conductance, about 1 uA

* first-stage common-mode sense
xr_cmp d1p g1 vssa rppd w=0.5u l=640u b=0 $ 330 kOhm, common mode settles inside the hold, costs about 3 dB of gain
xr_cmn d1n g1 vssa rppd w=0.5u l=640u b=0 $ 330 kOhm, common mode settles inside the hold, costs about 3 dB of gain
xc_cmp d1p g1 cap_cmim w=14.1u l=14.1u $ 0.3 pF bypass, so g1 follows the common mode of d1 within the hold
xc_cmn d1n g1 cap_cmim w=14.1u l=14.1u $ 0.3 pF bypass, so g1 follows the common mode of d1 within the hold

* second stage
xm_2p outp d1p s2_sp vssa sg13_lv_nmos w=53.2u l=0.8u ng=20 $ 160 uA at tt, gm/Id 13, same length as the load segments
xm_2n outn d1n s2_sn vssa sg13_lv_nmos w=53.2u l=0.8u ng=20 $ 160 uA at tt, gm/Id 13, same length as the load segments
xsw_2p s2_sp on vssa vssa sg13_lv_nmos w=9.6u l=0.13u ng=20 $ about 10 mV at 160 uA
xsw_2n s2_sn on vssa vssa sg13_lv_nmos w=9.6u l=0.13u ng=20 $ about 10 mV at 160 uA
xm_lp outp cmfb lp_s vdda sg13_lv_pmos w=48u l=0.4u ng=20 $ Vdsat below 0.15 V at ss_cold, small gate keeps the cmfb divider near 0.25
xm_ln outn cmfb ln_s vdda sg13_lv_pmos w=48u l=0.4u ng=20 $ Vdsat below 0.15 V at ss_cold, small gate keeps the cmfb divider near 0.25
xsw_lp lp_s on_b vdda vdda sg13_lv_pmos w=24u l=0.13u ng=20 $ about 12 mV at 160 uA
xsw_ln ln_s on_b vdda vdda sg13_lv_pmos w=24u l=0.13u ng=20 $ about 12 mV at 160 uA

* Miller compensation
xr_zp d1p cz_p vssa rppd w=1u l=16u b=0 $ 4.2 kOhm, zero near the loop crossover with the real switches
xr_zn d1n cz_n vssa rppd w=1u l=16u b=0 $ 4.2 kOhm, zero near the loop crossover with the real switches
xc_cp cz_p outp cap_cmim w=23.1u l=23.1u $ 0.8 pF, 60 deg at ff_hot with the 0.3 pF bypass on d1 and the switches' junctions on the outputs
xc_cn cz_n outn cap_cmim w=23.1u l=23.1u $ 0.8 pF, 60 deg at ff_hot with the 0.3 pF bypass on d1 and the switches' junctions on the outputs

* preset of the first stage
* The first-stage outputs and g1 are tied together while hold is low. With the OTA off they sit at
* vpre; for the two cycles that the OTA runs before the hold, vpre is let go and the loads act as
* diodes, so the stage starts each hold at its own operating level whatever the state of vpre.
xeq_p d1p hold_b g1 vssa sg13_lv_nmos w=2u l=0.4u $ 0.4 um for a low Vth, 2 um to clear an over-range hold by the next at ss_cold
xeq_n d1n hold_b g1 vssa sg13_lv_nmos w=2u l=0.4u $ 0.4 um for a low Vth, 2 um to clear an over-range hold by the next at ss_cold
xpr_o g1 on_b pr_m vssa sg13_lv_nmos w=2u l=0.5u $ 0.5 um channel, conducts at vpre 0.2 to 0.45 V
xpr_h pr_m hold_b vpre vssa sg13_lv_nmos w=2u l=0.5u $ on the vpre side, so its charge at hold stays off g1

* gate-line charge compensation
* Each on edge moves the source nodes of the gated devices and pushes charge into vbp and cmfb, and
* these devices return the opposite charge from on_b. On vbp a PMOS channel does it, since the tail's
* charge follows its overdrive over the corners and a MIM's follows vdda. The MIM on cmfb is exact
* at tt only.
xck_bp on_b vbp on_b vdda sg13_lv_pmos w=34u l=2u ng=8 $ channel appears while the OTA is off, so its charge follows the tail's overdrive
xck_cm cmfb on_b cap_cmim w=5u l=5u $ 37 fF
.ends
