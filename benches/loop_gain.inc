* Hold-configuration loop gain, differential and common mode, for the loop benches
* Middlebrook's double injection at the OTA inputs (differential) and at the cmfb node (common
* mode). The summing nodes take their DC level through 1 GH inductors, and the cmfb node takes
* the level that puts the output common mode at 0.6 V, found by bisection. This stands in for the
* charge that the sense capacitors hold in a real hold.

vdda vdda 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.25

* phases of the hold: hold high, clear and track_early low, sample high
vhold hold 0 {vdd}
vhold_b hold_b 0 0
vclear clear 0 0
vclear_b clear_b 0 {vdd}
von on 0 {vdd}
von_b on_b 0 0
voff off 0 0
voff_b off_b 0 {vdd}
vsample sample 0 {vdd}

* SAR input with both of its switches closed, as in the whole-circuit benches
xsar voutp voutn sample vcm bottom_p top_p bottom_n top_n vdda sar_input
.include sar.inc

* DAC voltage probe, bottom minus top plate on each side
edac_p dac_p 0 bottom_p top_p 1
edac dac dac_p bottom_n top_n -1

* loop breaks
vjp gn sum_p dc 0 ac 0
vjn gp sum_n dc 0 ac 0
ijp 0 gn dc 0 ac 0
ijn 0 gp dc 0 ac 0
vjc cmfb_g cmfb_s dc 0 ac 0
ijc 0 cmfb_g dc 0 ac 0

* DC paths, open for AC
lsum_p sum_p vcmi 1e9
lsum_n sum_n vcmi 1e9
lcm cmfb_s cmref 1e9
vcmref cmref 0 0.6

.control
* cmfb level for a 0.6 V output common mode
let low = 0.2
let high = 1.05
let step = 0
while step < 22
  let middle = (low + high)/2
  alter vcmref dc = middle
  op
  if (v(voutp) + v(voutn))/2 > 0.6
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let outcm = (v(voutp) + v(voutn))/2
if abs(outcm - 0.6) > 0.01
  echo "loop: output common mode $&outcm V, not 0.6 V"
  quit 1
end

* differential: voltage injection, then current injection
alter vjp ac = 0.5
alter vjn ac = -0.5
ac dec 40 10 3g
let tv = -(v(sum_p) - v(sum_n))/(v(gn) - v(gp))
let aol = db((v(voutp) - v(voutn))/(v(gp) - v(gn)))
set vplot = $curplot
alter vjp ac = 0
alter vjn ac = 0
alter ijp ac = 0.5
alter ijn ac = -0.5
ac dec 40 10 3g
let ti = (i(vjp) - i(vjn))/(1 - (i(vjp) - i(vjn)))
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopdb = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when loopdb=0 cross=last
meas ac phase_at_ugf find phase when loopdb=0 cross=last
meas ac dc_gain_db find {$vplot}.aol at=10
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
alter ijp ac = 0
alter ijn ac = 0

* common mode at the cmfb node
alter vjc ac = 1
ac dec 40 10 3g
let tvc = -v(cmfb_s)/v(cmfb_g)
set cplot = $curplot
alter vjc ac = 0
alter ijc ac = 1
ac dec 40 10 3g
let tic = i(vjc)/(1 - i(vjc))
let cmloop = ({$cplot}.tvc*tic - 1)/({$cplot}.tvc + tic + 2)
let cmloopdb = db(cmloop)
let cmphase = 180/pi*cph(cmloop)
meas ac cm_ugf when cmloopdb=0 cross=last
meas ac cm_phase_at_ugf find cmphase when cmloopdb=0 cross=last
let cm_pm_deg = 180 + cm_phase_at_ugf
let cm_ugf_mhz = cm_ugf/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
alter ijc ac = 0

* noise across the SAR's DAC capacitors, loop closed, for the model's noise estimate
noise v(dac) vjp dec 20 1k 100g
let hold_noise_uv = onoise_total*1e6
echo "hold_noise_uv = $&hold_noise_uv"
.endc
