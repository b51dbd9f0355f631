Monitor buffer gain, bandwidth and off state
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/monitor.spice
.param vdd=3.3

* supplies
vdd vdd 0 {vdd}
ven mon_en 0 {vdd}

* IB_MON sink modelled as an NMOS mirror so the node can float when off
iref 0 ref 5u
mref ref ref 0 0 nref
mout ib_mon ref 0 0 nref
.model nref nmos level=1 vto=0.5 kp=100u lambda=0.01

* CSA_OUT with a 10 mV step decaying by 10 us
bcsa csa_src 0 v = 1.0 + (time > 5u ? 0.01*exp(-(time - 5u)/10u) : 0)
vcsa csa_out csa_src dc 0 ac 0

* pad load, with a tester drive that is connected only in the off state
cpad mon 0 10p
rpad mon pad 1e15
vpad pad 0 dc 0.5

x1 csa_out mon mon_en ib_mon vdd 0 monitor

.control
set num_threads=1

* on: operating point
op
let isupply = -i(vdd)
echo "monitor on: vdd current (uA), MON and CSA_OUT"
print isupply*1e6 v(mon) v(csa_out) i(vcsa)

* on: gain, bandwidth and input capacitance
alter vcsa acmag = 1
ac dec 40 1k 1g
let gain = v(mon)/v(csa_out)
let gain_db = db(gain)
meas ac gain_low find gain_db at=1k
let gain_ref = gain_low - 3
meas ac bw when gain_db=gain_ref
let cin = imag(-i(vcsa))/(2*pi*frequency)
meas ac cin_1meg find cin at=1meg
let gain_lin = 10^(gain_low/20)
let cin_ff = cin_1meg*1e15
echo "gain = $&gain_lin"
echo "bandwidth_hz = $&bw"
echo "input_ff = $&cin_ff"
alter vcsa acmag = 0

* on: 10 mV step with a 10 us decay
tran 5n 60u 0 20n
meas tran base avg v(mon) from=3u to=5u
meas tran at10 find v(mon) at=10u
meas tran at25 find v(mon) at=25u
let step_ratio = (at10 - base)/(0.01*exp(-5u/10u))
let tau_us = 15/ln((at10 - base)/(at25 - base))
echo "step_gain = $&step_ratio"
echo "decay_tau_us = $&tau_us"

* off
alter ven dc = 0
op
let isupply_off = -i(vdd)
let isink_off = i(vdd)
echo "monitor off: vdd current (A) and IB_MON voltage"
print isupply_off v(ib_mon)

* off: leakage into MON driven from the pad at 0.5 V and 2.5 V
alter rpad r = 1k
op
let leak = (v(pad) - v(mon))/1k
let leak_pa = leak*1e12
echo "leak_pa_at_0.5 = $&leak_pa"
alter vpad dc = 2.5
op
let leak = (v(pad) - v(mon))/1k
let leak_pa = leak*1e12
echo "leak_pa_at_2.5 = $&leak_pa"
.endc
.end
