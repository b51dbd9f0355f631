reset network and trim DAC bench with a stand-in CSA
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/reset.spice
.include ../../build/netlist/dac.spice
.param vdd=3.3 qtest=1f qlarge=15f darkstep=0
.csparam vdd_level={vdd}
.param b4=0 b3=1 b2=1 b1=0 b0=0 servo={vdd-0.7}

* supplies, references, bias sink and trim code
vdd vdd 0 {vdd}
vref vref 0 1.0
ibias ib_dac 0 1u
vt4 trim4 0 {b4*vdd}
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
xdac trim4 trim3 trim2 trim1 trim0 ib_dac ik vdd 0 dac
xres in test csa_out vref pz_out ik vdd 0 reset

* stand-in CSA: gain -2000, pole at 160 kHz for a 10 MHz loop crossover, input level
* 0.65 V below VDD (the input device's VSG), so the compensation source sees its own headroom
.param vin_level={vdd-0.65}
cdet in 0 3p
bamp amp 0 i=1e-6*(v(in)-vin_level)
ramp amp 0 2e9
camp amp 0 0.5f
bbuf csa_out 0 v=max(0.05, min({vdd}-0.05, 1.0+v(amp)))

* detector: 1 nA dark current, 1 fC at 20 us, 15 fC at 300 us, dark step at 100 us
idark in 0 1n
ipulse in 0 pwl(0 0 20u 0 20.001u {qtest/100n} 20.1u {qtest/100n} 20.101u 0
+ 300u 0 300.001u {qlarge/100n} 300.1u {qlarge/100n} 300.101u 0)
istep in 0 pwl(0 0 100u 0 101u {darkstep})

* shaper input as an ideal virtual ground, test pin held
vpz pz_out 0 1.4
vtest test 0 1.65

* Tie the servo node S to a level until t_release, because S has no DC conductance of its
* own and Newton finds no operating point without it (benches/hold.spice gives the numbers).
* The control section sets the tie's level and resistance for each search and transient.
.param t_release=0.5u
vhold_s hold_s_level 0 {servo}
rhold_s hold_s_level hold_s_feed 1e12 noisy=0
vhold_s_control hold_s_control 0 pwl(0 1 {t_release} 1 {t_release+1n} 0)
swhold_s hold_s_feed xres.s hold_s_control 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e16
.nodeset v(in)={vin_level} v(csa_out)=1.0 v(amp)=0 v(xres.s)={servo}
.options itl1=1000

.control
set num_threads=1

* decay of 1 fC and the current into PZ_OUT at codes 12, 0 and 31
foreach code 12 0 31
  if $code = 0
    alterparam b3=0
    alterparam b2=0
  end
  if $code = 31
    alterparam b4=1
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  reset

  * Find the balance with S held through 1 Mohm: a coarse DC sweep of the hold finds where
  * CSA_OUT crosses VREF, and a second sweep ends there, so the op starts from a solution
  * one small step away. Newton has no basin for the free servo (its node carries fA), and
  * a fresh op near the balance falls back to ngspice's transient op, which is allowed in
  * these sweeps only. The servo runs free after t_release in the transient.
  echo "op_search_begin"
  alter rhold_s r = 1e6
  let s_from = vdd_level - 0.95
  let s_to = vdd_level - 0.45
  set s_first = "$&s_from"
  set s_last = "$&s_to"
  dc vhold_s $s_first $s_last 2m
  set coarse = $curplot

  * Take the first crossing with CSA_OUT within 0.1 V below VREF 6 mV lower and within
  * 0.1 V above it 6 mV higher, inside the pair's window. Points where the sweep fell back
  * to the transient op read a rail or anything, and their crossings are skipped (their
  * measures may fail inside the search). The op after the search is judged on its own.
  set s_balance = 0
  foreach crossing 1 2 3 4 5 6
    if $s_balance = 0
      setplot $coarse
      meas dc s_zero when v(csa_out)=1 cross=$crossing
      let s_up = s_zero + 6m
      let s_down = s_zero - 6m
      meas dc above find v(csa_out) at=$&s_up
      meas dc below find v(csa_out) at=$&s_down
      if above > 1 and above < 1.1 and below < 1 and below > 0.9
        set s_balance = "$&s_zero"
      end
    end
  end
  let s_step = ($s_balance - $s_first)/200
  dc vhold_s $s_first $s_balance $&s_step
  echo "op_search_end"
  alter vhold_s dc = $s_balance
  op
  let offset = 1000 * (v(csa_out) - 1)
  let idd = -1e6 * i(vdd)
  let ipz = 1e12 * i(vpz)
  echo "s_v_code$code = $&v(xres.s)"
  echo "supply_ua_code$code = $&idd"
  echo "offset_mv_code$code = $&offset"
  echo "pz_dc_pa_code$code = $&ipz"

  echo "reset: transient at code $code"
  tran 20n 600u 0 50n
  meas tran base avg v(csa_out) from=5u to=19.9u
  meas tran base_late avg v(csa_out) from=280u to=299.9u
  let drift = 1000 * (base_late - base)
  echo "drift_mv_code$code = $&drift"
  meas tran ipzbase avg i(vpz) from=5u to=19.9u
  meas tran peak1 max v(csa_out) from=20u to=25u
  meas tran peak15 max v(csa_out) from=300u to=305u
  meas tran qpz1 integ i(vpz) from=19.9u to=299u
  meas tran qtail1 integ i(vpz) from=20.6u to=299u
  meas tran qpz15 integ i(vpz) from=299.9u to=599u
  meas tran qtail15 integ i(vpz) from=300.6u to=599u
  let ratio1 = (qpz1 - ipzbase * 279.1e-6) / 10e-15
  let tail1 = 100 * (qtail1 - ipzbase * 278.4e-6) / 10e-15
  let ratio15 = (qpz15 - ipzbase * 299.1e-6) / 150e-15
  let tail15 = 100 * (qtail15 - ipzbase * 298.4e-6) / 150e-15
  let amp1 = 1000 * (peak1 - base)
  let amp15 = 1000 * (peak15 - base)
  echo "step_mv_1fc_code$code = $&amp1"
  echo "step_mv_15fc_code$code = $&amp15"
  echo "pz_ratio_1fc_code$code = $&ratio1"
  echo "pz_ratio_15fc_code$code = $&ratio15"
  echo "pz_tail_pct_1fc_code$code = $&tail1"
  echo "pz_tail_pct_15fc_code$code = $&tail15"

  * Fit ln of the 1 fC decay from 23 us down to a fifth of its level there, so the window
  * spans about 1.6 tau_f at every code; a fixed window runs into the baseline at code 31
  meas tran start_level find v(csa_out) at=23u
  let end_level = base + 0.2 * (start_level - base)
  meas tran fit_end when v(csa_out)=end_level fall=1 from=23u
  let last = floor(fit_end / 20n)
  set last_index = "$&last"
  let decay = v(csa_out) - base
  linearize decay
  let x = time[1150,$last_index]
  let y = ln(decay[1150,$last_index])
  let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
  let tau = -1e6 / slope
  echo "tau_us_code$code = $&tau"
end
.endc
.end
