shaper_loop: loop gain of each shaper stage by Tian's two injections at its amplifier output, in the whole channel with its real loads, 1 nA DC, noise off
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0 vinj1=0 iinj1=0 vinj2=0 iinj2=0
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
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon csa_out csa_out s1a s1 s2a shaper_out bench_open
.include build/nodeset/channel_open.spice
.include benches/hold.spice

* Break each stage at its amplifier output
vinject1 s1a s1 dc 0 ac {vinj1}
iinject1 0 s1 dc 0 ac {iinj1}
vinject2 s2a shaper_out dc 0 ac {vinj2}
iinject2 0 shaper_out dc 0 ac {iinj2}

.control
set num_threads=1
* Operating point from the nearest corner's starting values
set probe_node = csa_out
.include benches/op_probe.control
save s1 shaper_out i(vinject1) i(vinject2)
alterparam vinj1 = 1
reset
ac dec 40 100 1g
wrdata stage1_voltage.txt real(v(s1)) imag(v(s1)) real(i(vinject1)) imag(i(vinject1))
alterparam vinj1 = 0
alterparam iinj1 = 1
reset
ac dec 40 100 1g
wrdata stage1_current.txt real(v(s1)) imag(v(s1)) real(i(vinject1)) imag(i(vinject1))
alterparam iinj1 = 0
alterparam vinj2 = 1
reset
ac dec 40 100 1g
wrdata stage2_voltage.txt real(v(shaper_out)) imag(v(shaper_out)) real(i(vinject2)) imag(i(vinject2))
alterparam vinj2 = 0
alterparam iinj2 = 1
reset
ac dec 40 100 1g
wrdata stage2_current.txt real(v(shaper_out)) imag(v(shaper_out)) real(i(vinject2)) imag(i(vinject2))
.endc
.end
