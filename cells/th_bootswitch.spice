* Gate-boosted NMOS input switch with its own MIM boost capacitor
.subckt th_bootswitch in out track track_b vdda vssa

* sampling switch
xsample in boost out vssa sg13_lv_nmos w=24u l=0.13u ng=4 $ shortest L has the least Ron spread

* boost capacitor and its bottom plate
xboost top bottom cap_cmim w=23u l=23u $ 0.8 pF, about 10x the boosted-node load
xbottom_in in boost bottom vssa sg13_lv_nmos w=2u l=0.13u $ carries only the plate charge
xbottom_rst bottom track_b vssa vssa sg13_lv_nmos w=4u l=0.13u $ outpulls xbottom_in at the hold edge

* The bottom plate floats at the start of track, until the boosted gate opens
* xbottom_in, and the first charge into the gate pulls it below vssa. This
* device clamps that dip. It stays small because every early rise of the
* bottom plate spills boost charge back through xcharge.
xbottom_clamp in track bottom vssa sg13_lv_nmos w=1u l=0.13u

* charging in hold
xcharge top boost vdda top sg13_lv_pmos w=3u l=0.13u $ well on the top plate, the highest node

* top plate onto the switch gate in track
xconnect top pgate boost top sg13_lv_pmos w=4u l=0.13u
xpgate_lo pgate boost bottom vssa sg13_lv_nmos w=1u l=0.13u $ holds Vsg of xconnect at vdda
xpgate_start pgate track bottom vssa sg13_lv_nmos w=1u l=0.13u $ start-up, before boost rises
xpgate_hi pgate track vdda vdda sg13_lv_pmos w=1u l=0.13u $ off in hold

* gate discharge
* The cascode, gated at vdda, keeps the boosted level off the discharge
* device.
xprotect boost vdda discharge vssa sg13_lv_nmos w=3u l=0.5u $ long for low Vth, so its source stays high
xdischarge discharge track_b vssa vssa sg13_lv_nmos w=1u l=0.5u $ slow, so the bottom plate falls first
xdischarge_hi discharge track_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u $ parks the cascode source at vdda in track

.ends th_bootswitch
