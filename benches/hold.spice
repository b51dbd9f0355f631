* Operating point of the channel

* The CSA's DC gain and the reset's pA currents leave Newton no basin, and the servo
* node S integrates pA currents with no DC conductance, so ngspice finds no operating
* point alone. The bench holds IN and S through switches and moves the two hold
* voltages until the holds carry almost no current, which is the free circuit's
* operating point. In a transient the holds open at t_release. In .ac and .noise
* each hold reaches its node through a 1 MH inductor, which is open at the
* frequencies of interest, so a bench that opens the holds sets hold_inductance to
* 1 pH to avoid a spike when the switch breaks the inductor's current.
* The held levels are a start plus a shift in uV, because ngspice writes a vector into a
* command with six digits, and IN needs better than 1 uV.
.param in_start={vdd-0.61} s_start={vdd-0.72} in_shift=0 s_shift=0
.param hold_in={in_start+in_shift*1e-6} hold_s={s_start+s_shift*1e-6} in_held=1 s_held=1 t_release=1 hold_inductance=1meg
.param in_search=0.08 in_steps=20 s_search=0.3 s_steps=13
vhold_in hold_in_node 0 {hold_in}
vhold_s hold_s_node 0 {hold_s}
vhold_in_control hold_in_control 0 pwl(0 {in_held} {t_release} {in_held} {t_release+1n} 0)
vhold_s_control hold_s_control 0 pwl(0 {s_held} {t_release} {s_held} {t_release+1n} 0)
swhold_in hold_in_node hold_in_feed hold_in_control 0 holdswitch
swhold_s hold_s_node hold_s_feed hold_s_control 0 holdswitch
lhold_in hold_in_feed in {hold_inductance}
lhold_s hold_s_feed xdut.xchannel.xreset.s {hold_inductance}
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e16

.csparam in_guess={in_start}
.csparam s_guess={s_start}
.csparam in_search={in_search}
.csparam in_steps={in_steps}
.csparam s_search={s_search}
.csparam s_steps={s_steps}

.control
set num_threads=1

* Balance the reset pair with IN, then supply IN's current with S; every op plot is
* destroyed at once so that the search's vectors stay in the const plot
let in_now = in_guess
let s_now = s_guess
let in_low = in_now - in_search
let in_high = in_now + in_search
let step = 0
while step < in_steps
  let in_now = (in_low + in_high) / 2
  alter vhold_in dc = in_now
  op
  set servo_current = "$&i(vhold_s)"
  destroy all
  if $servo_current > 0
    let in_high = in_now
  else
    let in_low = in_now
  end
  let step = step + 1
end
let servo_low = s_now - s_search
let servo_high = s_now + s_search
let step = 0
while step < s_steps
  let s_now = (servo_low + servo_high) / 2
  alter vhold_s dc = s_now
  op
  set in_current = "$&i(vhold_in)"
  destroy all
  if $in_current > 0
    let servo_low = s_now
  else
    let servo_high = s_now
  end
  let step = step + 1
end
let in_shift = (in_now - in_guess) * 1e6
let s_shift = (s_now - s_guess) * 1e6
op
echo "hold_in_v = $&in_now"
echo "hold_s_v = $&s_now"
let in_residual = i(vhold_in) * 1e12
let s_residual = i(vhold_s) * 1e12
echo "hold_in_residual_pa = $&in_residual"
echo "hold_s_residual_pa = $&s_residual"
destroy all
.endc
