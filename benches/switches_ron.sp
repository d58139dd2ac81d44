On-resistance of the flip switches over the output range and of the output reset at vcm

vdda vdda 0 {vdd}
vssa vssa 0 0
vvcm vcm 0 0.6
vvcmi vcmi 0 0.6

* flip switches in hold, reset open
xflip plate_fp plate_fn vcmi vcmi out_f out_f vcm vcmi vssa vdda vssa vdda vdda vssa vdda vssa th_switches
vout out_f 0 0.6
iflip_p 0 plate_fp 10u
iflip_n 0 plate_fn 10u

* output reset in clear, flip switches open
xreset vcm vcm vcmi vcmi out_rp out_rn vcm vcmi vdda vssa vssa vdda vssa vdda vdda vssa th_switches
ireset_p 0 out_rp 10u
ireset_n 0 out_rn 10u

.control
dc vout 0.35 0.85 0.005
let flip_p = (v(plate_fp) - v(out_f)) / 10u
let flip_n = (v(plate_fn) - v(out_f)) / 10u
let reset_p = (v(out_rp) - v(vcm)) / 10u
let reset_n = (v(out_rn) - v(vcm)) / 10u
let flip_p_max = vecmax(flip_p)
let flip_n_max = vecmax(flip_n)
let flip_max = flip_p_max
if flip_n_max > flip_p_max
  let flip_max = flip_n_max
end
let reset_p_at_vcm = reset_p[0]
let reset_n_at_vcm = reset_n[0]
let reset_max = reset_p_at_vcm
if reset_n_at_vcm > reset_p_at_vcm
  let reset_max = reset_n_at_vcm
end
echo "flip_ron_p_ohm = $&flip_p_max"
echo "flip_ron_n_ohm = $&flip_n_max"
echo "flip_ron_ohm = $&flip_max"
echo "reset_ron_p_ohm = $&reset_p_at_vcm"
echo "reset_ron_n_ohm = $&reset_n_at_vcm"
echo "reset_ron_ohm = $&reset_max"
.endc
.end
