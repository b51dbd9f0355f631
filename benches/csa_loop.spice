csa_loop: CSA loop gain by Tian's two injections at the follower output, with Cd, the shaper, the monitor and the reset as loads; cdet from the row, 1 nA DC, noise off
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0 vinj=1 iinj=0
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
vevent event 0 0
vtest test_drive vdd {1.65-vdd}
* Open channel under the same instance names as the closed one, for the holds
.subckt bench_open vdd vss in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon
+ amp_out csa_out s1a s1 s2a shaper_out
xchannel vdd vss in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon
+ amp_out csa_out s1a s1 s2a shaper_out rowcharge_open
.ends
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon amp_out csa_out s1a s1 s2a shaper_out bench_open

* Shaper loops closed
vclose_s1 s1a s1 0
vclose_s2 s2a shaper_out 0
.include build/nodeset/channel_open.spice
.include benches/hold.spice

* Break the loop between the follower and everything it drives
vinject amp_out csa_out dc 0 ac {vinj}
iinject 0 csa_out dc 0 ac {iinj}

.control
set num_threads=1
* Operating point from the nearest corner's starting values
set probe_node = csa_out
.include benches/op_probe.control
reset
save csa_out i(vinject)
ac dec 40 1k 1g
wrdata csa_loop_voltage.txt real(v(csa_out)) imag(v(csa_out)) real(i(vinject)) imag(i(vinject))
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 1k 1g
wrdata csa_loop_current.txt real(v(csa_out)) imag(v(csa_out)) real(i(vinject)) imag(i(vinject))
.endc
.end
