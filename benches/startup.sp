th_bias start-up from a supply ramp
.option method=gear reltol=1e-4

* supply ramp, 100 ns from zero
vsup vdda 0 pwl(0 0 100n {vdd})
vss vssa 0 0
xbias vbn vbp vbcm vpre vdda vssa th_bias

* gate loads of th_ota and th_cmfb in the off state, estimates
* vbp: tail gate and its compensation cap
cl_bp vbp vssa 1.3p
* vpre: first-stage outputs, Miller caps and load gates, tied to vpre by the preset
cl_pre vpre vssa 2.7p
* vbcm: PMOS load gates, sense caps and cmfb wiring through the cmfb reset switch
cl_cm vbcm vssa 800f

.control
tran 2n 10u
let ibias = -i(vsup)
meas tran ifinal avg ibias from=9u to=10u
let err = abs(ibias/ifinal - 1)
* last time the current is outside 2 percent, without meas, so a failed search prints no stale value
let outside = err gt 0.02
let tlast = vecmax(time * outside)
let tus = tlast * 1e6
if ifinal > 1e-6
  if tus < 9
    echo "time_us = $&tus"
  else
    echo "startup: current not within 2 percent before 9 us"
  end
else
  echo "startup: bias did not start"
end
.endc
.end
