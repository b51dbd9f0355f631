supply: charge read at SHAPER_OUT against VTH after a 10 mV step with a 20 ns edge through the package, of VDD with the detector capacitance returned to VSS, then to VDD, and of VSS with it returned to VDD, TEST and VTH driven from VDD, 1 nA dark current DC, noise off
.param cdet=0 cdet_supply=3p vss_return=1 idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0 charge=2f
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
* After the board, whose defaults leave both supplies still
.param supply_impedance=1 vdd_step=0.01 vss_step=0 t_supply_step=20u
vevent event 0 dc 0 pwl(0 0 5u 0 5.001u {charge/tcoll*1e6} {5u+tcoll} {charge/tcoll*1e6} {5.001u+tcoll} 0)
vtest test_drive vdd {1.65-vdd}
xdut vdd vss in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include build/nodeset/channel.spice
.include benches/hold.spice

* Detector capacitance to one return or the other (a 0 F capacitor is allowed)
cdet_vss in vss {cdet_supply*vss_return}
cdet_vdd in vdd {cdet_supply*(1-vss_return)}

.control
set num_threads=1
* SHAPER_OUT is read against VTH, as the discriminator reads it, because VTH and the
* shaper's baseline both follow VDD
* Operating point from the nearest corner's starting values
set probe_node = xdut.csa_out
.include benches/op_probe.control

* Step VDD with the detector returned to VSS
reset
save xdut.shaper_out vth
tran 10n 30u
wrdata supply_vss.txt v(xdut.shaper_out)-v(vth)

* Step VDD with the detector returned to VDD
alterparam vss_return = 0
reset
save xdut.shaper_out vth
tran 10n 30u
wrdata supply_vdd.txt v(xdut.shaper_out)-v(vth)

* Step VSS with the detector returned to VDD
alterparam vdd_step = 0
alterparam vss_step = 0.01
reset
save xdut.shaper_out vth
tran 10n 30u
wrdata supply_vss_step.txt v(xdut.shaper_out)-v(vth)
.endc
.end
