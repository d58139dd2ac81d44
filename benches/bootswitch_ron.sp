Sampling-switch on-resistance of th_bootswitch over the input range, in track
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vssa vssa 0 0

* 40 ns cycles, hold in the first half and track in the second, the run ending in track
vtrack track 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
vtrack_b track_b 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)

* Two cycles charge the boost capacitor. The input then steps by 100 mV at the start of each
* hold, from 0.35 V in the third cycle to 0.85 V in the eighth.
vin in 0 pwl(0 0.35 120n 0.35 121n 0.45 160n 0.45 161n 0.55 200n 0.55 201n 0.65
+ 240n 0.65 241n 0.75 280n 0.75 281n 0.85)

* The output sits 5 mV below the input, so the switch current is 5 mV / Ron.
vout out in -5m

xdut in out track track_b vdda vssa th_bootswitch

.save i(vout) v(in) v(out) v(track) v(xdut.boost)

.control
tran 20p 320n 0 100p

* current over the last 2 ns of each track phase
meas tran i_350 avg i(vout) from=117n to=119n
meas tran i_450 avg i(vout) from=157n to=159n
meas tran i_550 avg i(vout) from=197n to=199n
meas tran i_650 avg i(vout) from=237n to=239n
meas tran i_750 avg i(vout) from=277n to=279n
meas tran i_850 avg i(vout) from=317n to=319n
meas tran boost_850 find v(xdut.boost) at=319n

let ron_350 = 5m/abs(i_350)
let ron_450 = 5m/abs(i_450)
let ron_550 = 5m/abs(i_550)
let ron_650 = 5m/abs(i_650)
let ron_750 = 5m/abs(i_750)
let ron_850 = 5m/abs(i_850)
compose ron values $&ron_350 $&ron_450 $&ron_550 $&ron_650 $&ron_750 $&ron_850
let ron_min_ohm = vecmin(ron)
let ron_max_ohm = vecmax(ron)
let ron_spread_pct = (ron_max_ohm - ron_min_ohm)/ron_min_ohm*100
echo "ron_350mv_ohm = $&ron_350"
echo "ron_650mv_ohm = $&ron_650"
echo "ron_850mv_ohm = $&ron_850"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_spread_pct = $&ron_spread_pct"
.endc
.end
