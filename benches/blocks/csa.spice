CSA loop gain, charge response and operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/csa.spice
.param vdd=3.3 cdet=3p idark=1n tctl=1n
.csparam vdd_level={vdd}

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 1.0
ib ib_csa 0 dc 10u

* detector stand-in with 100 ns collection
cdet in 0 {cdet}
idet in 0 dc 0 pwl(0 0 1u 0 1.001u 10n 1.1u 10n 1.101u 0 51u 0 51.001u 150n 51.1u 150n 51.101u 0)
idark in 0 dc {idark}
vtest test 0 dc 2.0 pwl(0 2.0 101u 2.0 101.001u 1.98)

* reset stand-in, 10 nS from (CSA_OUT - VREF) into IN plus the dark current
* The control goes through a buffered RC, so the charge run can freeze the reset by
* making cctl large and read exact step heights.
ectl sense 0 fb 0 1
rctl sense ctl 1k
cctl ctl 0 {tctl/1k}
gk 0 in ctl vref 10n
ik 0 in dc {idark}

x1 in out ib_csa vdd 0 csa

* feedback and test capacitors, which sit in the reset leaf on the channel
xcf1 in fb cap_cmim w=5.77e-6 l=5.77e-6
xcf2 in fb cap_cmim w=5.77e-6 l=5.77e-6
xcinj in test cap_cmim w=5.77e-6 l=5.77e-6

* loop break for Tian's method
vi fb out dc 0 ac 0
ii 0 fb dc 0 ac 0
ifoll 0 x1.highz dc 0 ac 0

* CSA_OUT loads: Cd to the shaper virtual ground, monitor input, wiring
cd fb 0 1p
cmon fb 0 30f
cwire fb 0 50f

* IN starts 0.3 V below VDD at every supply. IN has no DC path but the loop, and from
* a start below its level (VDD less the input device's VSG) Newton can return a nonsense IN.
.nodeset v(in)={vdd-0.3} v(out)=1.0

.control
set num_threads=1

* operating point
op
let isupply = -i(vdd)
echo "csa: vdd current (uA)"
print isupply*1e6
print v(in) v(out) v(x1.highz) v(x1.fold) v(x1.nb) v(x1.nc) v(ib_csa)
print @n.x1.xm1.nsg13_hv_pmos[ids] @n.x1.xm1.nsg13_hv_pmos[gm] @n.x1.xm1.nsg13_hv_pmos[cgg]
print @n.x1.xm3.nsg13_hv_nmos[ids] @n.x1.xm4.nsg13_hv_pmos[ids] @n.x1.xm5.nsg13_hv_nmos[ids]
print @n.x1.xm5.nsg13_hv_nmos[gm] @n.x1.xm5.nsg13_hv_nmos[gmb]
let power_uw = isupply*vdd*1e6
let out_offset_mv = (v(out) - v(vref))*1000
print power_uw
echo "in_v = $&v(in)"
echo "out_offset_mv = $&out_offset_mv"

* loop gain at Cdet 0, 5p and 10p
foreach c 0 5 10
  let cdet_now = $c*1e-12 + 1e-18
  alter cdet c = $&cdet_now
  alter @vi[acmag] = 1
  alter @ii[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(out)/v(fb)
  set first = $curplot
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 40 10 1g
  let ti = i(vi)/(1 - i(vi))
  let tv = {$first}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac fc when loopdb=0
  meas ac phc find loopph at=fc
  let pm_deg = 180 + phc
  let dc_loop = loopdb[0]
  echo "crossover_hz_cdet$c = $&fc"
  echo "pm_deg_cdet$c = $&pm_deg"
  echo "loop_dc_db_cdet$c = $&dc_loop"
  destroy all
end

* follower pole, current driven into the high-impedance node
alter @vi[acmag] = 0
alter @ii[acmag] = 0
alter @ifoll[acmag] = 1
ac dec 40 1e5 1g
let follower_db = db(v(out)/v(x1.highz))
let follower_ref = follower_db[0] - 3
meas ac follower_pole when follower_db=follower_ref
echo "follower_pole_hz = $&follower_pole"
alter @ifoll[acmag] = 0

* output swing at 3.0 V, open-loop gain at 10 kHz for several baselines
alter vdd dc = 3.0
alter @vi[acmag] = 1
* Step the baseline in 0.1 V or less, so each op starts from the last one's solution
foreach level 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0
  alter vref dc = $level
  op
  echo "swing at 3.0 V: baseline $level V"
  print v(out) v(in) v(x1.highz)
  ac lin 1 10k 10k
  let gain_ol_db = db(v(out)/v(in))
  print gain_ol_db
  echo "open_loop_db_at_$level = $&gain_ol_db"
end
alter @vi[acmag] = 0
alter vdd dc = $&vdd_level
alter vref dc = 1.0

* charge response at 3 pF with the reset frozen, so the step height is exact
alter cdet c = 3p
alter cctl c = 1
tran 1n 150u 0 2n
set charge_plot = $curplot
setplot const
let charge_steps = vector(3)
let k = 0
setplot $charge_plot
foreach start 1u 51u 101u
  let t0 = $start
  let tb = t0 - 0.5u
  let tp = t0 + 2u
  meas tran base avg v(out) from=$&tb to=$&t0
  meas tran peak max v(out) from=$&t0 to=$&tp
  let step = peak - base
  let lo = base + 0.1*step
  let hi = base + 0.9*step
  meas tran t10 when v(out)=lo rise=1 from=$&t0
  meas tran t90 when v(out)=hi rise=1 from=$&t0
  let rise_ns = (t90 - t10)*1e9
  let step_mv = step*1e3
  echo "step_mv_$start = $&step_mv"
  echo "rise_ns_$start = $&rise_ns"
  let charge_steps[k] = step_mv
  let k = k + 1
end
let charge_error_pct = 100*(charge_steps[1]/(15*charge_steps[0]) - 1)
echo "charge_error_pct = $&charge_error_pct"
echo "charge: 1 fC at 1u and 15 fC at 51u from the detector (100 ns), 1.018 fC at 101u through Cinj (1 ns edge)"

* decay with the reset stand-in active
alter cctl c = 1e-12
tran 1n 100u 0 2n
meas tran base avg v(out) from=50.5u to=51u
meas tran peak max v(out) from=51u to=53u
let decay_level = base + (peak - base)/exp(1)
meas tran t_decay when v(out)=decay_level fall=1 from=52u
let tau_us = (t_decay - 51.1u)*1e6
echo "decay_tau_us = $&tau_us"
.endc
.end
