th_bias start-up from a supply ramp
.option method=gear reltol=1e-4

* supply ramp, 100 ns from zero
vsup vdda 0 pwl(0 0 100n {vdd})
vss vssa 0 0
xbias vbn vbp vbcm vpre vdda vssa th_bias
.save v(vpre) v(xbias.vgcm) v(vbcm) i(vsup)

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

* replicas: last time each is more than 5 mV from its final level
let vgcm = v(xbias.vgcm)
meas tran final_pre avg v(vpre) from=9u to=10u
meas tran final_gcm avg vgcm from=9u to=10u
meas tran final_cm avg v(vbcm) from=9u to=10u
let last_vpre = vecmax(time * (abs(v(vpre) - final_pre) gt 5m)) * 1e6
let last_vgcm = vecmax(time * (abs(vgcm - final_gcm) gt 5m)) * 1e6
let last_vbcm = vecmax(time * (abs(v(vbcm) - final_cm) gt 5m)) * 1e6
let replica_us = max(max(last_vpre, last_vgcm), last_vbcm)
if replica_us < 9
  echo "vpre_us = $&last_vpre"
  echo "vgcm_us = $&last_vgcm"
  echo "vbcm_us = $&last_vbcm"
  echo "replica_us = $&replica_us"
else
  echo "startup: a replica is not within 5 mV before 9 us"
end
.endc
.end
