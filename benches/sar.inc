* SAR input: bottom-plate sampling onto 1 pF per side of its DAC
* The top plates sit at the SAR's common mode while sample is high and are released first, at the
* fall of sample. The charge on each top plate is what the SAR converts, and it is fixed from that
* edge on. The input switches open after the SAR's own delay line, so their channel charge lands on
* bottom plates whose top plates already float and leaves that charge as it was.
.subckt sar_input outp outn sample sar_cm bottom_p top_p bottom_n top_n vdd

* top-plate switch drive
xtop_inv_p sample_b sample vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xtop_inv_n sample_b sample 0 0 sg13_lv_nmos w=8u l=0.13u

* delay line to the input switches, long gates for a few hundred ps
xdelay1_p delay1 sample vdd vdd sg13_lv_pmos w=1u l=0.5u
xdelay1_n delay1 sample 0 0 sg13_lv_nmos w=0.5u l=0.5u
xdelay2_p delay2 delay1 vdd vdd sg13_lv_pmos w=1u l=0.5u
xdelay2_n delay2 delay1 0 0 sg13_lv_nmos w=0.5u l=0.5u
xdelay3_p delay3 delay2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdelay3_n delay3 delay2 0 0 sg13_lv_nmos w=2u l=0.13u
xdelay4_p late delay3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 $ input-switch gates, about 0.4 pF
xdelay4_n late delay3 0 0 sg13_lv_nmos w=16u l=0.13u ng=2
xdelay5_p late_b late vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xdelay5_n late_b late 0 0 sg13_lv_nmos w=16u l=0.13u ng=2

* input switches, long enough to conduct at mid-rail at ss_cold and wide enough that the DAC's
* own time constant stays well below the loop's
xin_np outp late bottom_p 0 sg13_lv_nmos w=24u l=0.5u ng=4
xin_pp outp late_b bottom_p vdd sg13_lv_pmos w=48u l=0.5u ng=8
xin_nn outn late bottom_n 0 sg13_lv_nmos w=24u l=0.5u ng=4
xin_pn outn late_b bottom_n vdd sg13_lv_pmos w=48u l=0.5u ng=8

* DAC capacitors
cdac_p bottom_p top_p 1p
cdac_n bottom_n top_n 1p

* top-plate switches to the SAR's common mode
xtop_np top_p sample sar_cm 0 sg13_lv_nmos w=24u l=0.5u ng=4
xtop_pp top_p sample_b sar_cm vdd sg13_lv_pmos w=48u l=0.5u ng=8
xtop_nn top_n sample sar_cm 0 sg13_lv_nmos w=24u l=0.5u ng=4
xtop_pn top_n sample_b sar_cm vdd sg13_lv_pmos w=48u l=0.5u ng=8

* comparator input and top-plate wiring, estimate
ccmp_p top_p 0 20f
ccmp_n top_n 0 20f
.ends sar_input

* Charge readout of the SAR's DAC, an instrument of the bench and not part of the SAR
* The charge kept on each top plate is fixed once the top plates float, but v(bottom) - v(top) is
* not: the input switches' channel charge lands on the floating pair and divides between the two
* nodes' parasitics. The readout takes the kept charge itself. While read is high (after the hold,
* both switches open) each top plate goes to a virtual ground at ref and its bottom plate to ref,
* so the top plate's charge moves onto cf, an exact 1 pF: kept_p - ref = C/cf (bottom - top) as
* kept at the fall of sample. While restore is high the DAC is given that charge back, limited to
* the SAR's full scale of 0.25 V a side as its code would be, so the next hold starts from the SAR's
* previous code. reset clears cf while sample is high.
.subckt sar_charge bottom_p top_p bottom_n top_n ref read restore reset kept_p kept_n
.model sar_switch sw(vt=0.5 vh=0 ron=100 roff=1e12)
cf_p virtual_p kept_p 1p
eamp_p kept_p ref ref virtual_p 1e5
sreset_p virtual_p kept_p reset 0 sar_switch
sread_top_p top_p virtual_p read 0 sar_switch
sread_bottom_p bottom_p ref read 0 sar_switch
bbuffer_p back_p 0 v = v(ref) + max(min(v(kept_p) - v(ref), 0.25), -0.25)
srestore_bottom_p bottom_p back_p restore 0 sar_switch
srestore_top_p top_p ref restore 0 sar_switch
cf_n virtual_n kept_n 1p
eamp_n kept_n ref ref virtual_n 1e5
sreset_n virtual_n kept_n reset 0 sar_switch
sread_top_n top_n virtual_n read 0 sar_switch
sread_bottom_n bottom_n ref read 0 sar_switch
bbuffer_n back_n 0 v = v(ref) + max(min(v(kept_n) - v(ref), 0.25), -0.25)
srestore_bottom_n bottom_n back_n restore 0 sar_switch
srestore_top_n top_n ref restore 0 sar_switch
.ends sar_charge
