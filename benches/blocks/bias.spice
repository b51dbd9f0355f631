Bias currents and references
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.param vdd=3.3

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref dc 5u ac 0

* receiving PMOS diodes stood in by sources at their usual levels
vcsa vdd_csa ib_csa dc 0
vcsa_level vdd_csa 0 {vdd-1.7}
vsh ib_sh 0 {vdd-0.8}
vdisc ib_disc 0 {vdd-0.8}
vdac ib_dac 0 {vdd-0.8}
vmon ib_mon 0 {vdd-0.8}

x1 iref vref vref_sh ib_csa ib_sh ib_disc ib_dac ib_mon vdd 0 bias

.control
set num_threads=1

* operating point
op
let own_ua = (-i(vdd) - 5u)*1e6
let ib_csa_ua = i(vcsa)*1e6
let ib_sh_ua = -i(vsh)*1e6
let ib_disc_ua = -i(vdisc)*1e6
let ib_dac_ua = -i(vdac)*1e6
let ib_mon_ua = -i(vmon)*1e6
echo "own_ua = $&own_ua"
echo "vref_v = $&v(vref)"
echo "vref_sh_v = $&v(vref_sh)"
echo "iref_pin_v = $&v(iref)"
echo "ib_csa_ua = $&ib_csa_ua"
echo "ib_sh_ua = $&ib_sh_ua"
echo "ib_disc_ua = $&ib_disc_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_mon_ua = $&ib_mon_ua"

* outputs against port voltage
dc vsh 0.5 3.3 0.05
meas dc ish_1v find i(vsh) at=1.0
meas dc ish_25v find i(vsh) at=2.5
let ib_sh_compliance = ish_1v/ish_25v
echo "ib_sh_compliance = $&ib_sh_compliance"

* reference filter corner
alter @iref[acmag] = 1
ac dec 20 1 1meg
let vref_tf = db(v(vref)/v(x1.tap))
let vref_sh_tf = db(v(vref_sh)/v(x1.top))
meas ac f_vref when vref_tf=-3
meas ac f_vref_sh when vref_sh_tf=-3
let rc_vref_us = 1e6/(2*pi*f_vref)
let rc_vref_sh_us = 1e6/(2*pi*f_vref_sh)
echo "rc_vref_us = $&rc_vref_us"
echo "rc_vref_sh_us = $&rc_vref_sh_us"
.endc
.end
