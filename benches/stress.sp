Device stress of th_bootswitch at full-scale inputs, both sides, through track and hold

.param period=6.25n frame={16*period} edge=100p

vdda vdda 0 {vdd}
vssa vssa 0 0
vcm vcm 0 0.6
vcmi vcmi 0 0.25

* phases of a 16-cycle frame, k = 0 at the start of hold
vtrack track_in 0 pulse(0 {vdd} {8.5*period} {edge} {edge} {7*period - edge} {frame})
vtrack_early track_early_in 0 pulse(0 {vdd} {8.5*period} {edge} {edge} {6*period - edge} {frame})
vclear clear_in 0 pulse(0 {vdd} {8.5*period} {edge} {edge} {7*period - edge} {frame})
vhold hold_in 0 pulse({vdd} 0 {8*period} {edge} {edge} {8*period - edge} {frame})
vota_on ota_on_in 0 pulse({vdd} 0 {8*period} {edge} {edge} {6*period - edge} {frame})

* inputs behind 50 ohm, swapped at the start of the third hold
vinp vinp_s 0 pwl(0 0.85 {2*frame} 0.85 {2*frame + 1n} 0.35)
vinn vinn_s 0 pwl(0 0.35 {2*frame} 0.35 {2*frame + 1n} 0.85)
rinp vinp_s inp 50
rinn vinn_s inn 50

* Sources behind 50 ohm stand in for the OTA. Each hold they move to the level sampled in the track
* before it, the flip-around result, and between holds they sit at vcm with the output reset.
voutp outp_s 0 pwl(0 0.85 {8*period} 0.85 {8.5*period} 0.6
+ {frame} 0.6 {frame + 3n} 0.85 {frame + 8*period} 0.85 {frame + 8.5*period} 0.6
+ {2*frame} 0.6 {2*frame + 3n} 0.85 {2*frame + 8*period} 0.85 {2*frame + 8.5*period} 0.6
+ {3*frame} 0.6 {3*frame + 3n} 0.35 {3*frame + 8*period} 0.35 {3*frame + 8.5*period} 0.6
+ {4*frame} 0.6 {4*frame + 3n} 0.35)
voutn outn_s 0 pwl(0 0.35 {8*period} 0.35 {8.5*period} 0.6
+ {frame} 0.6 {frame + 3n} 0.35 {frame + 8*period} 0.35 {frame + 8.5*period} 0.6
+ {2*frame} 0.6 {2*frame + 3n} 0.35 {2*frame + 8*period} 0.35 {2*frame + 8.5*period} 0.6
+ {3*frame} 0.6 {3*frame + 3n} 0.85 {3*frame + 8*period} 0.85 {3*frame + 8.5*period} 0.6
+ {4*frame} 0.6 {4*frame + 3n} 0.85)
routp outp_s outp 50
routn outn_s outn 50

* sampling network as wired in th_core
xdrv track_in track_early_in hold_in ota_on_in clear_in track track_b track_early track_early_b hold hold_b
+ ota_on ota_on_b clear clear_b vdda vssa th_drivers
xbootp inp plate_p track track_b vdda vssa th_bootswitch
xbootn inn plate_n track track_b vdda vssa th_bootswitch
xcaps sum_p plate_p sum_n plate_n vssa th_caps
xsw plate_p plate_n sum_p sum_n outp outn vcm vcmi clear clear_b track_early track_early_b hold hold_b
+ vdda vssa th_switches

* summing-node routes, as in th_wires
cw_sum_p sum_p vssa 8f
cw_sum_n sum_n vssa 8f

* The summing nodes float in hold, where the OTA would keep them near vcmi. We start them there,
* because the operating point leaves them far higher and the first track edge would then kick
* the plates down.
.ic v(sum_p)=0.25 v(sum_n)=0.25

.save v(inp) v(inn) v(plate_p) v(plate_n) v(track) v(track_b) v(vdda) v(vssa)
+ v(xbootp.boost) v(xbootp.top) v(xbootp.bottom) v(xbootp.pgate) v(xbootp.discharge)
+ v(xbootn.boost) v(xbootn.top) v(xbootn.bottom) v(xbootn.pgate) v(xbootn.discharge)
.tran 50p {4*frame + 20n} 0 50p

.control
run

* terminal voltages of each side
foreach side p n
  let in_{$side} = v(in{$side})
  let out_{$side} = v(plate_{$side})
  let boost_{$side} = v(xboot{$side}.boost)
  let top_{$side} = v(xboot{$side}.top)
  let bottom_{$side} = v(xboot{$side}.bottom)
  let pgate_{$side} = v(xboot{$side}.pgate)
  let discharge_{$side} = v(xboot{$side}.discharge)
  let track_{$side} = v(track)
  let track_b_{$side} = v(track_b)
  let vdda_{$side} = v(vdda)
  let vssa_{$side} = v(vssa)
end

* devices of th_bootswitch and their drain, gate, source and bulk
set devices = ( xsample xbottom_in xbottom_rst xbottom_clamp xcharge xconnect xpgate_lo xpgate_start xpgate_hi xprotect xdischarge xdischarge_hi )
set drains = ( in in bottom in top top pgate pgate pgate boost discharge discharge )
set gates = ( boost boost track_b track boost pgate boost track track vdda track_b track_b )
set sources = ( out bottom vssa bottom vdda boost bottom bottom vdda discharge vssa vdda )
set bulks = ( vssa vssa vssa vssa top top vssa vssa vdda vssa vssa vdda )

* terminal pairs, the first three without the bulk
set pair_names = ( gate-drain gate-source drain-source gate-bulk drain-bulk source-bulk )
set firsts = ( 2 2 1 2 1 3 )
set seconds = ( 1 3 3 4 4 4 )

let stress_v = 0
let stress_bulk_v = 0
set stress_at = none
set stress_bulk_at = none
let device = 1
while device <= 12
  set name = $devices[$&device]
  set terminals = ( $drains[$&device] $gates[$&device] $sources[$&device] $bulks[$&device] )
  let device_v = 0
  foreach side p n
    let pair = 1
    while pair <= 6
      set first = $firsts[$&pair]
      set second = $seconds[$&pair]
      set one = $terminals[$first]
      set other = $terminals[$second]
      let worst = vecmax(abs({$one}_{$side} - {$other}_{$side}))
      if pair <= 3
        if worst > device_v
          let device_v = worst
        end
        if worst > stress_v
          let stress_v = worst
          set stress_at = "xboot{$side}.$name $pair_names[$&pair]"
        end
      else
        if worst > stress_bulk_v
          let stress_bulk_v = worst
          set stress_bulk_at = "xboot{$side}.$name $pair_names[$&pair]"
        end
      end
      let pair = pair + 1
    end
  end
  echo "{$name}_v = $&device_v"
  let device = device + 1
end

echo "stress_v = $&stress_v"
echo "stress_bulk_v = $&stress_bulk_v"
echo "worst pair: $stress_at"
echo "worst bulk pair: $stress_bulk_at"
.endc
.end
