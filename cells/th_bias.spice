* th_bias: constant-gm bias with start-up, the tail gate line and the vpre and vbcm replicas
.subckt th_bias vbn vbp vbcm vpre vdda vssa

* constant-gm core
xm_n1 vbn vbn vssa vssa sg13_lv_nmos w=4u l=2u $ weak inversion at 4.3 uA
xm_n2 vbc vbn rs vssa sg13_lv_nmos w=16u l=2u ng=4 $ K = 4
xr_gm rs vssa vssa rppd w=0.5u l=36u b=0 $ 18.7 kOhm, 4.3 uA a branch at tt
xsw_p1 p1s vssa vdda vdda sg13_lv_pmos w=0.8u l=0.13u $ replica of the tail switch
xm_p1 vbc vbc p1s vdda sg13_lv_pmos w=8u l=2u $ one tenth of the tail
xsw_p2 p2s vssa vdda vdda sg13_lv_pmos w=0.8u l=0.13u $ replica of the tail switch
xm_p2 vbn vbc p2s vdda sg13_lv_pmos w=8u l=2u $ one tenth of the tail

* tail gate line
* Each ota_on edge moves the tail's source node and pushes its channel charge into the tail gate.
* A copy of the tail at ten times the core current drives that line, so it recovers in a few ns and
* the core never sees the kick. The vpre and vgcm replicas take their current from the same line, so
* that a mirror error of the copy moves the tail and its replicas alike.
xm_nt vbp vbn vssa vssa sg13_lv_nmos w=40u l=2u ng=10 $ ten times xm_n1
xsw_pt pts vssa vdda vdda sg13_lv_pmos w=8u l=0.13u ng=10 $ replica of the tail switch
xm_pt vbp vbp pts vdda sg13_lv_pmos w=80u l=2u ng=10 $ copy of the tail, 1/gm near 1.5 kOhm
xc_bt vbp vdda cap_cmim w=18u l=18u $ 0.5 pF

* start-up
xsu_p sx vssa vdda vdda sg13_lv_pmos w=0.15u l=20u $ weak pull-up, under 0.4 uA
xsu_n sx vbn vssa vssa sg13_lv_nmos w=2u l=1u $ pulls sx low once vbn passes threshold
xsu_k vbc sx vssa vssa sg13_lv_nmos w=1u l=0.5u $ pulls vbc down while sx is high

* vpre, replica of the first-stage load and its switch
* The on edge pulls g1 down by 50 to 110 mV, which the two cycles before the hold only partly
* recover. The stack runs at twice the load's current density, so vpre sits 40 to 90 mV above g1's
* level in the hold and the preset meets that step. The vbcm replica keeps the exact copy (vgcm).
xsw_p3 p3s vssa vdda vdda sg13_lv_pmos w=0.8u l=0.13u $ replica of the tail switch
xm_p3 vpre vbp p3s vdda sg13_lv_pmos w=8u l=2u $ one fifth of a load current, on the tail's own gate line
xm_n31 vpre vpre pre1 vssa sg13_lv_nmos w=2.4u l=0.8u $ half of one fifth of a load segment
xm_n32 pre1 vpre pre2 vssa sg13_lv_nmos w=2.4u l=0.8u $ half of one fifth of a load segment
xm_n33 pre2 vpre n3s vssa sg13_lv_nmos w=2.4u l=0.8u $ half of one fifth of a load segment
xsw_n3 n3s vdda vssa vssa sg13_lv_nmos w=0.4u l=0.13u $ replica of the load switch

* gate level for the vbcm replica, a copy of the vpre branch
* The OTA kicks vpre at every frame, so the vbcm replica takes its gate from a quiet copy.
xsw_p5 p5s vssa vdda vdda sg13_lv_pmos w=0.8u l=0.13u $ replica of the tail switch
xm_p5 vgcm vbp p5s vdda sg13_lv_pmos w=8u l=2u $ one fifth of a load current, on the tail's own gate line
xm_n51 vgcm vgcm gcm1 vssa sg13_lv_nmos w=4.8u l=0.8u ng=2 $ one fifth of a load segment
xm_n52 gcm1 vgcm gcm2 vssa sg13_lv_nmos w=4.8u l=0.8u ng=2 $ one fifth of a load segment
xm_n53 gcm2 vgcm n5s vssa sg13_lv_nmos w=4.8u l=0.8u ng=2 $ one fifth of a load segment
xsw_n5 n5s vdda vssa vssa sg13_lv_nmos w=0.4u l=0.13u $ replica of the load switch

* vbcm, replica of the second stage
xm_p4 vbcm vbcm p4s vdda sg13_lv_pmos w=2.4u l=0.4u $ one twentieth of a second-stage load
xsw_p4 p4s vssa vdda vdda sg13_lv_pmos w=1.2u l=0.13u $ replica of the PMOS load switch
xm_n4 vbcm vgcm n4s vssa sg13_lv_nmos w=2.66u l=0.8u $ one twentieth of a second-stage device
xsw_n4 n4s vdda vssa vssa sg13_lv_nmos w=0.48u l=0.13u $ replica of the second-stage switch

* decoupling
xc_bp vbc vdda cap_cmim w=25.8u l=25.8u $ 1 pF
xc_bn vbn vssa cap_cmim w=18u l=18u $ 0.5 pF
xc_gcm vgcm vssa cap_cmim w=11.5u l=11.5u $ 0.2 pF
xc_pre vpre vssa cap_cmim w=44.7u l=44.7u $ 3 pF
xc_cm vbcm vdda cap_cmim w=44.7u l=44.7u $ 3 pF
cp_rail vdda vssa 400f $ plate to substrate of the two caps on vdda
.ends
