reset network and trim DAC bench with a stand-in CSA
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/reset.spice
.include ../../build/netlist/dac.spice
.param vdd=3.3 qtest=1f qlarge=15f darkstep=0
.param b4=0 b3=1 b2=1 b1=0 b0=0 servo=2.442364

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
xres in csa_out vref pz_out ik vdd 0 reset

* stand-in CSA: gain -2000, pole at 160 kHz for a 10 MHz loop crossover, input level 2.4 V
cdet in 0 3p
xcf1 in csa_out cap_cmim w=5.77e-6 l=5.77e-6
xcf2 in csa_out cap_cmim w=5.77e-6 l=5.77e-6
bamp amp 0 i=1e-6*(v(in)-2.4)
ramp amp 0 2e9
camp amp 0 0.5f
bbuf csa_out 0 v=max(0.05, min({vdd}-0.05, 1.0+v(amp)))

* detector: 1 nA dark current, 1 fC at 20 us, 15 fC at 300 us, dark step at 100 us
idark in 0 1n
ipulse in 0 pwl(0 0 20u 0 20.001u {qtest/100n} 20.1u {qtest/100n} 20.101u 0
+ 300u 0 300.001u {qlarge/100n} 300.1u {qlarge/100n} 300.101u 0)
istep in 0 pwl(0 0 100u 0 101u {darkstep})

* shaper input as an ideal virtual ground
vpz pz_out 0 1.4

* Hold the servo node at its balance while the transient's operating point is found,
* because Newton rarely finds that fA balance alone.
.nodeset v(in)=2.4 v(csa_out)=1.0 v(amp)=0
.ic v(xres.s)={servo}
.options itl1=1000

.control
set num_threads=1

* operating point and supply current at code 12
echo reset: operating point at code 12 and 1 nA
op
let offset = 1000 * (v(csa_out) - 1)
let idd = -1e6 * i(vdd)
let ipz = 1e12 * i(vpz)
echo reset: supply current in uA $&idd
echo reset: baseline offset in mV $&offset DC current into PZ_OUT in pA $&ipz

* decay of 1 fC and the current into PZ_OUT at codes 12, 0 and 31
foreach code 12 0 31
  if $code = 0
    alterparam b3=0
    alterparam b2=0
    alterparam servo=2.457463
  end
  if $code = 31
    alterparam b4=1
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
    alterparam servo=2.420301
  end
  reset
  echo reset: transient at code $code
  tran 20n 600u 0 50n
  meas tran base avg v(csa_out) from=5u to=19.9u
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
  echo reset: step amplitude in mV for 1 fC and 15 fC $&amp1 $&amp15
  echo reset: PZ charge over N Q for 1 fC and 15 fC $&ratio1 $&ratio15
  echo reset: PZ tail after 0.5 us in percent of N Q for 1 fC and 15 fC $&tail1 $&tail15

  * fit ln of the 1 fC decay from 25 us to 55 us
  let decay = v(csa_out) - base
  linearize decay
  let x = time[1250,2750]
  let y = ln(decay[1250,2750])
  let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
  let tau = -1e6 / slope
  echo reset: tau_f at code $code in us $&tau
end
.endc
.end
