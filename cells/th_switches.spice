* Summing-node, flip and output-reset switches for both sides
.subckt th_switches plate_p plate_n sum_p sum_n outp outn vcm vcmi clear clear_b track_early track_early_b hold hold_b
+ vdda vssa

* summing node to vcmi on track_early
* Minimum length on purpose: its high Vth keeps the switch off when the
* summing node dips below vssa at the flip.
xsum_p sum_p track_early vcmi vssa sg13_lv_nmos w=6u l=0.13u $ 280 ohm at ss_cold is ample
xsum_n sum_n track_early vcmi vssa sg13_lv_nmos w=6u l=0.13u

* half-size dummies on the summing nodes
* They take back most of the channel charge that the summing-node switch
* releases when track_early falls, so the common-mode step stays small.
xdummy_p sum_p track_early_b sum_p vssa sg13_lv_nmos w=3u l=0.13u
xdummy_n sum_n track_early_b sum_n vssa sg13_lv_nmos w=3u l=0.13u

* flip, plate to output on hold
* Long NMOS for its low Vth, shorter PMOS, which is the stronger side above 0.6 V.
xflip_np plate_p hold outp vssa sg13_lv_nmos w=24u l=0.5u ng=4 $ 790 ohm worst at ss_cold
xflip_pp plate_p hold_b outp vdda sg13_lv_pmos w=24u l=0.3u ng=4
xflip_nn plate_n hold outn vssa sg13_lv_nmos w=24u l=0.5u ng=4
xflip_pn plate_n hold_b outn vdda sg13_lv_pmos w=24u l=0.3u ng=4

* output reset to vcm while clear is high
xreset_np outp clear vcm vssa sg13_lv_nmos w=60u l=0.5u ng=10 $ 250 ohm at vcm at ss_cold
xreset_pp outp clear_b vcm vdda sg13_lv_pmos w=60u l=0.3u ng=10
xreset_nn outn clear vcm vssa sg13_lv_nmos w=60u l=0.5u ng=10
xreset_pn outn clear_b vcm vdda sg13_lv_pmos w=60u l=0.3u ng=10

.ends th_switches
