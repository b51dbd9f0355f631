shaper block bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/shaper.spice
.include ../../build/netlist/discriminator.spice
.param vdd=3.3 nratio=10 tcsa=23n tcol=100n
.param q1=1f q2=2f q3=4f q4=8f q5=15f
.options method=gear reltol=1e-4
.temp 27

* supplies, reference and bias sink
vdd vdd 0 {vdd}
vref vref_sh 0 1.4
ib ib_sh 0 5u

* detector current times N, 100 ns collection, CSA rise as one 23 ns pole
idet1 0 det pulse(0 {nratio*q1/tcol} 10u 1p 1p {tcol} 1) ac 1
idet2 0 det pulse(0 {nratio*q2/tcol} 30u 1p 1p {tcol} 1)
idet3 0 det pulse(0 {nratio*q3/tcol} 50u 1p 1p {tcol} 1)
idet4 0 det pulse(0 {nratio*q4/tcol} 70u 1p 1p {tcol} 1)
idet5 0 det pulse(0 {nratio*q5/tcol} 90u 1p 1p {tcol} 1)
rdet det 0 1 noisy=0
cdet det 0 {tcsa}
gdet 0 pz_out det 0 1
cd pz_out 0 1p

* loop breaks for Tian's method, zero outside the loop-gain runs
vt1 s1 s1a dc 0 ac 0
it1 0 s1 dc 0 ac 0
vt2 shaper_out s2a dc 0 ac 0
it2 0 shaper_out dc 0 ac 0

x1 pz_out s1a s1 s2a shaper_out vref_sh ib_sh vdd 0 shaper

* discriminator and wiring as the stage 2 load, on their own supply
cwire shaper_out 0 50f
vdd3 vdd3 0 {vdd}
vvth vth 0 1.43
ib3 ib_disc 0 2u
x3 shaper_out vth hit ib_disc vdd3 0 discriminator
chit hit 0 50f

* second copy with op-amp 1 as a follower, for its input noise
vdd2 vdd2 0 {vdd}
vref2 vref2 0 dc 1.4 ac 1
ib2 ib2 0 5u
x2 follow follow follow s2a2 s2a2 vref2 ib2 vdd2 0 shaper

.control
set num_threads=1

echo "shaper: operating point"
op
let base_op = v(shaper_out)
let s1_op = v(s1)
if abs(s1_op - 1.4) > 0.05 or abs(base_op - 1.4) > 0.05
  echo "shaper: operating point FAILED"
end
print s1_op base_op
let s1_offset_mv = (s1_op - v(vref_sh))*1000
let out_offset_mv = (base_op - v(vref_sh))*1000
echo "s1_offset_mv = $&s1_offset_mv"
echo "out_offset_mv = $&out_offset_mv"

echo "shaper: loop gain by Tian's method"
alter @idet1[acmag] = 0
alter @vt1[acmag] = 1
ac dec 40 1k 1G
alter @vt1[acmag] = 0
alter @it1[acmag] = 1
ac dec 40 1k 1G
alter @it1[acmag] = 0
alter @vt2[acmag] = 1
ac dec 40 1k 1G
alter @vt2[acmag] = 0
alter @it2[acmag] = 1
ac dec 40 1k 1G
alter @it2[acmag] = 0
alter @idet1[acmag] = 1

* combine voltage and current injection
let tv1 = -ac1.v(s1a)/ac1.v(s1)
let ti1 = ac2.i(vt1)/(1 - ac2.i(vt1))
let t1 = (tv1*ti1 - 1)/(2 + tv1 + ti1)
let tv2 = -ac3.v(s2a)/ac3.v(shaper_out)
let ti2 = ac4.i(vt2)/(1 - ac4.i(vt2))
let t2 = (tv2*ti2 - 1)/(2 + tv2 + ti2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
meas ac t1dc find t1db at=1k
meas ac t2dc find t2db at=1k
meas ac f1 when t1db=0
meas ac f2 when t2db=0
meas ac ph1 find t1ph when t1db=0
meas ac ph2 find t2ph when t2db=0
meas ac t1hf max t1db from={2*f1} to=1G
meas ac t2hf max t2db from={2*f2} to=1G
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let f1_mhz = f1/1e6
let f2_mhz = f2/1e6
echo "stage1_crossover_mhz = $&f1_mhz"
echo "stage1_pm_deg = $&pm1"
echo "stage1_peak_above_2fc_db = $&t1hf"
echo "stage2_crossover_mhz = $&f2_mhz"
echo "stage2_pm_deg = $&pm2"
echo "stage2_peak_above_2fc_db = $&t2hf"

echo "shaper: noise (.noise estimate, 1 kHz to 100 MHz)"
noise v(shaper_out) idet1 dec 20 1k 100Meg
let noise_out_uv = onoise_total*1e6
set noise_out = "$&noise_out_uv"
setplot previous
let en_out_100k = onoise_spectrum[40]*1e9
let en_out_1meg = onoise_spectrum[60]*1e9
echo "output noise $noise_out uV rms, $&en_out_100k nV/rtHz at 100 kHz, $&en_out_1meg nV/rtHz at 1 MHz"
noise v(follow) vref2 dec 20 1k 100Meg
setplot previous
let en_amp_10k = onoise_spectrum[20]*1e9
let en_amp_100k = onoise_spectrum[40]*1e9
let en_amp_1meg = onoise_spectrum[60]*1e9
echo "op-amp 1 input noise: $&en_amp_10k, $&en_amp_100k, $&en_amp_1meg nV/rtHz at 10 kHz, 100 kHz, 1 MHz"

echo "shaper: transient, 1 to 15 fC"
save v(s1) v(shaper_out) i(vdd)
tran 2n 105u 0 5n
let vout = v(shaper_out)
meas tran base1 avg vout from=8u to=10u
meas tran base5 avg vout from=88u to=90u
meas tran pk1 max vout from=10u to=14u
meas tran pk2 max vout from=30u to=34u
meas tran pk3 max vout from=50u to=54u
meas tran pk4 max vout from=70u to=74u
meas tran pk5 max vout from=90u to=94u
meas tran tp1 max_at vout from=10u to=14u
meas tran tp2 max_at vout from=30u to=34u
meas tran tp3 max_at vout from=50u to=54u
meas tran tp4 max_at vout from=70u to=74u
meas tran tp5 max_at vout from=90u to=94u
meas tran s1min min v(s1) from=90u to=94u
meas tran tail5 min vout from=92u to=105u
meas tran idd avg i(vdd) from=5u to=10u

* fit the gain through zero
let charge = vector(5)
let peak = vector(5)
let tpeak = vector(5)
let charge[0] = 1
let charge[1] = 2
let charge[2] = 4
let charge[3] = 8
let charge[4] = 15
let peak[0] = (pk1 - base1)*1000
let peak[1] = (pk2 - base1)*1000
let peak[2] = (pk3 - base1)*1000
let peak[3] = (pk4 - base1)*1000
let peak[4] = (pk5 - base5)*1000
let tpeak[0] = (tp1 - 10u)*1e9
let tpeak[1] = (tp2 - 30u)*1e9
let tpeak[2] = (tp3 - 50u)*1e9
let tpeak[3] = (tp4 - 70u)*1e9
let tpeak[4] = (tp5 - 90u)*1e9
let gain = mean(peak*charge)/mean(charge*charge)
let error_pct = 100*(peak/charge - gain)/gain
let k = 0
while k < 5
  let this_charge = charge[k]
  let this_peak = peak[k]
  let this_time = tpeak[k]
  let this_error = error_pct[k]
  echo "charge $&this_charge fC: peak $&this_peak mV, peaking $&this_time ns, error $&this_error %"
  let k = k + 1
end
let linearity_pct = vecmax(abs(error_pct))
let idd_ua = -idd*1e6
let enc_e = $noise_out/(gain*1e3*1.602e-4)
let base_mv = base1*1000
let s1min_mv = s1min*1000
let undershoot_mv = (base5 - tail5)*1000
let peaking_ns = tpeak[0]
echo "gain_mv_per_fc = $&gain"
echo "linearity_pct = $&linearity_pct"
echo "peaking_ns = $&peaking_ns"
echo "stage1_low_mv = $&s1min_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "supply_ua = $&idd_ua"
echo "shaper_noise_e = $&enc_e"
.endc
.end
