* Gate drivers, a true and a complementary output per phase
.subckt th_drivers track_in track_early_in hold_in ota_on_in clear_in track track_b track_early track_early_b hold hold_b
+ ota_on ota_on_b clear clear_b vdda vssa

* track and track_b
* The complement path swaps the first inverter of the true path for an
* always-on transmission gate, so both outputs see the same stage count
* in delay and their crossings line up.
xtrack_in_n track_a track_in vssa vssa sg13_lv_nmos w=1u l=0.13u $ light load on the bridge
xtrack_in_p track_a track_in vdda vdda sg13_lv_pmos w=2u l=0.13u
xtrack_t1_n track_t1 track_a vssa vssa sg13_lv_nmos w=1u l=0.13u
xtrack_t1_p track_t1 track_a vdda vdda sg13_lv_pmos w=2u l=0.13u
xtrack_t2_n track_t2 track_t1 vssa vssa sg13_lv_nmos w=2u l=0.13u
xtrack_t2_p track_t2 track_t1 vdda vdda sg13_lv_pmos w=4u l=0.13u
xtrack_t3_n track track_t2 vssa vssa sg13_lv_nmos w=4u l=0.13u $ the bootstrapped switches' small gates only
xtrack_t3_p track track_t2 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2
xtrack_c1_n track_c1 vdda track_a vssa sg13_lv_nmos w=1u l=0.13u
xtrack_c1_p track_c1 vssa track_a vdda sg13_lv_pmos w=1.5u l=0.13u $ wider PMOS evens the rising and falling delay
xtrack_c2_n track_c2 track_c1 vssa vssa sg13_lv_nmos w=2u l=0.13u
xtrack_c2_p track_c2 track_c1 vdda vdda sg13_lv_pmos w=4u l=0.13u
xtrack_c3_n track_b track_c2 vssa vssa sg13_lv_nmos w=4u l=0.13u
xtrack_c3_p track_b track_c2 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2
ctrack_t track vssa 20f $ wire
ctrack_c track_b vssa 20f $ wire

* clear and clear_b, built as the track chain
xclear_in_n clear_a clear_in vssa vssa sg13_lv_nmos w=1u l=0.13u $ light load on the bridge
xclear_in_p clear_a clear_in vdda vdda sg13_lv_pmos w=2u l=0.13u
xclear_t1_n clear_t1 clear_a vssa vssa sg13_lv_nmos w=1u l=0.13u
xclear_t1_p clear_t1 clear_a vdda vdda sg13_lv_pmos w=2u l=0.13u
xclear_t2_n clear_t2 clear_t1 vssa vssa sg13_lv_nmos w=5u l=0.13u
xclear_t2_p clear_t2 clear_t1 vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2
xclear_t3_n clear clear_t2 vssa vssa sg13_lv_nmos w=16u l=0.13u ng=4 $ output-reset and CMFB gates, the largest load
xclear_t3_p clear clear_t2 vdda vdda sg13_lv_pmos w=32u l=0.13u ng=7
xclear_c1_n clear_c1 vdda clear_a vssa sg13_lv_nmos w=1u l=0.13u
xclear_c1_p clear_c1 vssa clear_a vdda sg13_lv_pmos w=1.5u l=0.13u $ wider PMOS evens the rising and falling delay
xclear_c2_n clear_c2 clear_c1 vssa vssa sg13_lv_nmos w=5u l=0.13u
xclear_c2_p clear_c2 clear_c1 vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2
xclear_c3_n clear_b clear_c2 vssa vssa sg13_lv_nmos w=16u l=0.13u ng=4
xclear_c3_p clear_b clear_c2 vdda vdda sg13_lv_pmos w=32u l=0.13u ng=7
cclear_t clear vssa 30f $ wire
cclear_c clear_b vssa 30f $ wire

* track_early and track_early_b
xearly_in_n early_a track_early_in vssa vssa sg13_lv_nmos w=1u l=0.13u
xearly_in_p early_a track_early_in vdda vdda sg13_lv_pmos w=2u l=0.13u
xearly_t1_n early_t1 early_a vssa vssa sg13_lv_nmos w=1u l=0.13u
xearly_t1_p early_t1 early_a vdda vdda sg13_lv_pmos w=2u l=0.13u
xearly_t2_n early_t2 early_t1 vssa vssa sg13_lv_nmos w=2u l=0.13u
xearly_t2_p early_t2 early_t1 vdda vdda sg13_lv_pmos w=4u l=0.13u
xearly_t3_n track_early early_t2 vssa vssa sg13_lv_nmos w=4u l=0.13u $ summing-node gates only
xearly_t3_p track_early early_t2 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2
xearly_c1_n early_c1 vdda early_a vssa sg13_lv_nmos w=1u l=0.13u
xearly_c1_p early_c1 vssa early_a vdda sg13_lv_pmos w=1.5u l=0.13u
xearly_c2_n early_c2 early_c1 vssa vssa sg13_lv_nmos w=2u l=0.13u
xearly_c2_p early_c2 early_c1 vdda vdda sg13_lv_pmos w=4u l=0.13u
xearly_c3_n track_early_b early_c2 vssa vssa sg13_lv_nmos w=4u l=0.13u
xearly_c3_p track_early_b early_c2 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2
cearly_t track_early vssa 20f $ wire
cearly_c track_early_b vssa 20f $ wire

* hold and hold_b
xhold_in_n hold_a hold_in vssa vssa sg13_lv_nmos w=1u l=0.13u
xhold_in_p hold_a hold_in vdda vdda sg13_lv_pmos w=2u l=0.13u
xhold_t1_n hold_t1 hold_a vssa vssa sg13_lv_nmos w=1u l=0.13u
xhold_t1_p hold_t1 hold_a vdda vdda sg13_lv_pmos w=2u l=0.13u
xhold_t2_n hold_t2 hold_t1 vssa vssa sg13_lv_nmos w=4u l=0.13u
xhold_t2_p hold_t2 hold_t1 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2
xhold_t3_n hold hold_t2 vssa vssa sg13_lv_nmos w=12u l=0.13u ng=3 $ flip gates and 60 fF of OTA
xhold_t3_p hold hold_t2 vdda vdda sg13_lv_pmos w=24u l=0.13u ng=5
xhold_c1_n hold_c1 vdda hold_a vssa sg13_lv_nmos w=1u l=0.13u
xhold_c1_p hold_c1 vssa hold_a vdda sg13_lv_pmos w=1.5u l=0.13u
xhold_c2_n hold_c2 hold_c1 vssa vssa sg13_lv_nmos w=4u l=0.13u
xhold_c2_p hold_c2 hold_c1 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2
xhold_c3_n hold_b hold_c2 vssa vssa sg13_lv_nmos w=12u l=0.13u ng=3
xhold_c3_p hold_b hold_c2 vdda vdda sg13_lv_pmos w=24u l=0.13u ng=5
chold_t hold vssa 30f $ wire
chold_c hold_b vssa 30f $ wire

* ota_on and ota_on_b
xota_in_n ota_a ota_on_in vssa vssa sg13_lv_nmos w=1u l=0.13u
xota_in_p ota_a ota_on_in vdda vdda sg13_lv_pmos w=2u l=0.13u
xota_t1_n ota_t1 ota_a vssa vssa sg13_lv_nmos w=1u l=0.13u
xota_t1_p ota_t1 ota_a vdda vdda sg13_lv_pmos w=2u l=0.13u
xota_t2_n ota_t2 ota_t1 vssa vssa sg13_lv_nmos w=2u l=0.13u
xota_t2_p ota_t2 ota_t1 vdda vdda sg13_lv_pmos w=4u l=0.13u
xota_t3_n ota_on ota_t2 vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 $ 60 fF of OTA gating
xota_t3_p ota_on ota_t2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3
xota_c1_n ota_c1 vdda ota_a vssa sg13_lv_nmos w=1u l=0.13u
xota_c1_p ota_c1 vssa ota_a vdda sg13_lv_pmos w=1.5u l=0.13u
xota_c2_n ota_c2 ota_c1 vssa vssa sg13_lv_nmos w=2u l=0.13u
xota_c2_p ota_c2 ota_c1 vdda vdda sg13_lv_pmos w=4u l=0.13u
xota_c3_n ota_on_b ota_c2 vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2
xota_c3_p ota_on_b ota_c2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3
cota_t ota_on vssa 30f $ wire
cota_c ota_on_b vssa 30f $ wire

.ends th_drivers
