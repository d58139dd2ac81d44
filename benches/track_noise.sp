Sampling noise: the hold capacitors in track, for the model's noise estimate
* The plates are driven straight from the 50 ohm sources: the bootstrapped switch has no operating
* point with its gate boosted, and its resistance adds to the source's without changing the noise
* that the capacitor keeps (kT/C for one pole).

vdda vdda 0 {vdd}
vsrc src 0 0.6 ac 1
rinp src plate_p 50
rinn src plate_n 50
vcm vcm 0 0.6
vcmi_src vcmi_s 0 0.25
rcmi vcmi_s vcmi 50
ccmi vcmi 0 10p

* track: clear and track_early high, hold low
vclear clear 0 {vdd}
vclear_b clear_b 0 0
vearly early 0 {vdd}
vearly_b early_b 0 0
vhold hold 0 0
vhold_b hold_b 0 {vdd}

xcaps sum_p plate_p sum_n plate_n 0 th_caps
xsw plate_p plate_n sum_p sum_n outp outn vcm vcmi clear clear_b early early_b hold hold_b vdda 0 th_switches
xwires outp outn sum_p sum_n vcm 0 th_wires
.include ../cells/th_core.spice

.control
noise v(sum_p, plate_p) vsrc dec 20 1k 100g
let track_noise_uv = onoise_total*1e6
echo "track_noise_uv = $&track_noise_uv"
.endc
.end
