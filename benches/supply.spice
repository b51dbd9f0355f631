supply: charge read at SHAPER_OUT after a 10 mV VDD step with a 20 ns edge through the supply impedance, detector capacitance returned to VSS and then to VDD, TEST driven from VDD, 1 nA dark current DC, noise off
.param cdet=0 cdet_supply=3p vss_return=1 idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0 charge=2f
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
* After the board, whose defaults leave the supply still
.param supply_impedance=1 vdd_step=0.01 t_supply_step=20u
vevent event 0 dc 0 pwl(0 0 5u 0 5.001u {charge/tcoll*1e6} {5u+tcoll} {charge/tcoll*1e6} {5.001u+tcoll} 0)
vtest test_drive vdd {1.65-vdd}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include build/nodeset/channel.spice
.include benches/hold.spice

* Detector capacitance to one return or the other (a 0 F capacitor is allowed)
cdet_vss in 0 {cdet_supply*vss_return}
cdet_vdd in vdd {cdet_supply*(1-vss_return)}

.control
set num_threads=1
* Operating point from the nearest corner's starting values
set probe_node = xdut.csa_out
.include benches/op_probe.control
reset
save xdut.shaper_out
tran 10n 30u
wrdata supply_vss.txt v(xdut.shaper_out)
alterparam vss_return = 0
reset
tran 10n 30u
wrdata supply_vdd.txt v(xdut.shaper_out)
.endc
.end
