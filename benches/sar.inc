* SAR input: its sampling gate and 1 pF per side
* The gate is long enough to conduct at mid-rail at ss_cold.
.subckt sar_input outp outn sample sample_b sar_p sar_n well
xgate_np outp sample sar_p 0 sg13_lv_nmos w=12u l=0.5u ng=2
xgate_pp outp sample_b sar_p well sg13_lv_pmos w=24u l=0.5u ng=4
xgate_nn outn sample sar_n 0 sg13_lv_nmos w=12u l=0.5u ng=2
xgate_pn outn sample_b sar_n well sg13_lv_pmos w=24u l=0.5u ng=4
cdac_p sar_p 0 1p
cdac_n sar_n 0 1p
.ends sar_input
