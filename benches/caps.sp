Hold capacitors: each side's capacitance and each node's capacitance to vssa at 1 MHz
* Four copies of the array, each with one node driven by 1 V AC and the others held at AC
* ground by 0 V sources. A source's current gives the capacitance from the driven node to
* the node that it holds. The extracted substrate is tied to ground, not to vssa, so a node's
* capacitance to vssa is taken as what the drive delivers less what reaches the signal nodes.

* plate_p driven
vdrive1 plate_p1 0 dc 0 ac 1
xcaps1 sum_p1 plate_p1 sum_n1 plate_n1 vssa1 th_caps
vsum_p1 sum_p1 0 0
vsum_n1 sum_n1 0 0
vplate_n1 plate_n1 0 0
vvssa1 vssa1 0 0

* plate_n driven
vdrive2 plate_n2 0 dc 0 ac 1
xcaps2 sum_p2 plate_p2 sum_n2 plate_n2 vssa2 th_caps
vsum_p2 sum_p2 0 0
vsum_n2 sum_n2 0 0
vplate_p2 plate_p2 0 0
vvssa2 vssa2 0 0

* sum_p driven
vdrive3 sum_p3 0 dc 0 ac 1
xcaps3 sum_p3 plate_p3 sum_n3 plate_n3 vssa3 th_caps
vplate_p3 plate_p3 0 0
vsum_n3 sum_n3 0 0
vplate_n3 plate_n3 0 0
vvssa3 vssa3 0 0

* sum_n driven
vdrive4 sum_n4 0 dc 0 ac 1
xcaps4 sum_p4 plate_p4 sum_n4 plate_n4 vssa4 th_caps
vsum_p4 sum_p4 0 0
vplate_p4 plate_p4 0 0
vplate_n4 plate_n4 0 0
vvssa4 vssa4 0 0

.control
set num_threads = 1
ac lin 1 1meg 1meg

* current that enters a held node's source, in fF per volt at 1 MHz
let scale = 1e15 / (2 * pi * 1e6)
let cap_p_ff = imag(i(vsum_p1)) * scale
let cap_n_ff = imag(i(vsum_n2)) * scale
let cap_diff_ff = abs(cap_p_ff - cap_n_ff)
let cplate_p_ff = -imag(i(vdrive1) + i(vsum_p1) + i(vsum_n1) + i(vplate_n1)) * scale
let cplate_n_ff = -imag(i(vdrive2) + i(vsum_p2) + i(vsum_n2) + i(vplate_p2)) * scale
let csum_p_ff = -imag(i(vdrive3) + i(vplate_p3) + i(vsum_n3) + i(vplate_n3)) * scale
let csum_n_ff = -imag(i(vdrive4) + i(vsum_p4) + i(vplate_p4) + i(vplate_n4)) * scale

echo "cap_p_ff = $&cap_p_ff"
echo "cap_n_ff = $&cap_n_ff"
echo "cap_diff_ff = $&cap_diff_ff"
echo "cplate_p_ff = $&cplate_p_ff"
echo "cplate_n_ff = $&cplate_n_ff"
echo "csum_p_ff = $&csum_p_ff"
echo "csum_n_ff = $&csum_n_ff"
.endc

.end
