code_change: whole channel at 1 nA dark current DC with noise off; the trim pins step from code 0 to 16 after the tie of S has opened, then from 16 to 0 from a fresh operating point, and CSA_OUT is followed back to VREF
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=0 code_to=16 vth=2.5 mon_en=0
.param t_change=200u
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
vevent event 0 0
vtest test_drive vdd {1.65-vdd}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include build/nodeset/channel.spice
.include benches/hold.spice

* Step the pins to code_to with 10 ns edges
* A current of vdd/1 kOhm into a pin moves it by vdd, exactly as a step of its drive
* behind the board's 1 kOhm would, so the operating point is solved at code with the
* board's own pin sources.
.param to4={floor(code_to/16)} to3={floor(code_to/8)-2*floor(code_to/16)} to2={floor(code_to/4)-2*floor(code_to/8)}
.param to1={floor(code_to/2)-2*floor(code_to/4)} to0={code_to-2*floor(code_to/2)}
istep4 0 trim4 pwl(0 0 {t_change} 0 {t_change+10n} {vdd*(to4-bit4)/1e3})
istep3 0 trim3 pwl(0 0 {t_change} 0 {t_change+10n} {vdd*(to3-bit3)/1e3})
istep2 0 trim2 pwl(0 0 {t_change} 0 {t_change+10n} {vdd*(to2-bit2)/1e3})
istep1 0 trim1 pwl(0 0 {t_change} 0 {t_change+10n} {vdd*(to1-bit1)/1e3})
istep0 0 trim0 pwl(0 0 {t_change} 0 {t_change+10n} {vdd*(to0-bit0)/1e3})

.control
set num_threads=1
set probe_node = xdut.csa_out
let run = 0
foreach direction up down

  * Code 16 to 0 on the second pass
  if run > 0
    alterparam code = 16
    alterparam code_to = 0
    alterparam nodeset_s_level = 0
  end
  .include benches/op_probe.control

  * Move the tie of S to the solved S, so that it carries no current when it opens
  * and the pair is settled before the change; where Newton misses there, the first
  * op stands
  op
  let s_now = v(xdut.xchannel.xreset.s)
  alterparam nodeset_s_level = $&s_now
  reset
  op
  let balance = abs(v(xdut.csa_out) - v(xdut.xchannel.vref))
  if balance > 0.1
    alterparam nodeset_s_level = 0
    reset
  end
  destroy all

  * CSA_OUT returns to VREF with a time constant of about 60 ms in both directions,
  * so the run lasts 100 ms
  save xdut.csa_out xdut.xchannel.vref trim4
  tran 1u 100m 0 20u
  let deviation = v(xdut.csa_out) - v(xdut.xchannel.vref)
  let size = abs(deviation)
  wrdata code_change_{$direction}.txt deviation

  * Baseline before the change, excursion and end value
  meas tran start_v find deviation at=0
  meas tran before_v find deviation at=190u
  meas tran top_v max deviation from=200u to=100m
  meas tran bottom_v min deviation from=200u to=100m
  meas tran end_v find deviation at=100m
  let start_mv = start_v * 1000
  let before_mv = before_v * 1000
  let top_mv = top_v * 1000
  let bottom_mv = bottom_v * 1000
  let end_mv = end_v * 1000
  echo "start_{$direction}_mv = $&start_mv"
  echo "before_{$direction}_mv = $&before_mv"
  echo "top_{$direction}_mv = $&top_mv"
  echo "bottom_{$direction}_mv = $&bottom_mv"
  echo "end_{$direction}_mv = $&end_mv"

  * TRIM4, the one pin that moves, before and after
  meas tran pin_before_v find v(trim4) at=190u
  meas tran pin_after_v find v(trim4) at=100m

  * Deviation every 5 ms for the trend
  foreach at 1m 5m 10m 20m 30m 40m 60m 80m
    meas tran trend_v find deviation at=$at
    let trend_mv = trend_v * 1000
    echo "trend_{$direction} at $at: $&trend_mv mV"
  end

  * Settled when the last crossing of 1 mV falls before the end
  let end_size = abs(end_v)
  if end_size < 1m
    meas tran last_t when size=1m fall=last from=200u
    let settle_ms = (last_t - 200u) * 1000
    echo "settle_{$direction}_ms = $&settle_ms"
  else
    echo "not settled within 1 mV by 100 ms after the change to code_to"
  end
  let run = run + 1
end
.endc
.end
