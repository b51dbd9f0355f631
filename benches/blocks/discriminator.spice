discriminator block bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/discriminator.spice
.param vdd=3.3 vth=1.43
.csparam vdd_level={vdd}
.options method=gear reltol=1e-4
.temp 27

* supplies, bias sink and threshold
vdd vdd 0 {vdd}
ib ib_disc 0 2u
vvth vth 0 {vth}

* shaper output stand-in with its output resistance
vin drive 0 pwl(0 1.4 1u 1.4)
rsrc drive shaper_out 1k
x1 shaper_out vth hit ib_disc vdd 0 discriminator
chit hit 0 50f

.control
set num_threads=1
let half = vdd_level/2
foreach level 1.43 2.1
  echo "discriminator: VTH $level V"
  alter vvth dc = $level
  let lo = $level - 0.04
  let hi = $level + 0.04

  * slow triangle for the trip points
  alter @vin[pwl] = [ 0 $&lo 1u $&lo 21u $&hi 41u $&lo ]
  op
  if v(hit) > 0.1
    echo "discriminator: operating point FAILED, HIT high below threshold"
  end
  tran 5n 41u 0 20n
  meas tran vup find v(shaper_out) when v(hit)=$&half rise=1
  meas tran vdown find v(shaper_out) when v(hit)=$&half fall=1
  meas tran idd avg i(vdd) from=0.5u to=1u
  let hyst_mv = (vup - vdown)*1000
  let center_mv = ((vup + vdown)/2 - $level)*1000
  let idle_ua = -idd*1e6
  echo "hysteresis_mv_$level = $&hyst_mv"
  echo "centre_mv_$level = $&center_mv"
  echo "idle_ua_$level = $&idle_ua"

  * steps to 10 mV beyond each trip point
  let below = vdown - 0.03
  let above = vup + 0.01
  let under = vdown - 0.01
  alter @vin[pwl] = [ 0 $&below 2u $&below 2.001u $&above 4u $&above 4.001u $&under 6u $&under ]
  tran 0.2n 6u 0 1n
  meas tran trise when v(hit)=$&half rise=1
  meas tran tfall when v(hit)=$&half fall=1
  meas tran iactive avg i(vdd) from=3u to=4u
  let rise_ns = (trise - 2.0005u)*1e9
  let fall_ns = (tfall - 4.0005u)*1e9
  let active_ua = -iactive*1e6
  echo "rise_ns_$level = $&rise_ns"
  echo "fall_ns_$level = $&fall_ns"
  echo "active_ua_$level = $&active_ua"
end
.endc
.end
