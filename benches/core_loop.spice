core_loop: CSA loop gain by Tian's two injections at the follower output of the drawn CSA and reset, shaper and monitor schematics as load, bias, references and Ik from bench sources; cdet from the row, 1 nA DC, noise off
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param vinj=1 iinj=0 ik_level=1.36n
.include benches/detector.spice
.include build/netlist/shaper.spice
.include build/netlist/monitor.spice

* Core with the CSA loop brought out at the follower, under the channel's instance names
* so that the channel's starting values and the tie of S apply
.subckt core_open vdd vss in test ik_feed vref_feed vref_sh_feed ib_csa_feed ib_sh_feed ib_mon_feed
+ mon_en mon amp_out csa_out s1a s1 s2a shaper_out
xcsa in amp_out ib_csa vdd vss csa
xreset in test csa_out vref pz_out ik vdd vss reset
xmonitor csa_out mon mon_en ib_mon vdd vss monitor
xshaper pz_out s1a s1 s2a shaper_out vref_sh ib_sh vdd vss shaper

* Bias currents from cascoded mirrors: 100 Mohm and 0.5 pF each
rib_csa ib_csa ib_csa_feed 1
rib_csa_out ib_csa vss 100meg
cib_csa ib_csa vss 0.5p
rib_sh ib_sh ib_sh_feed 1
rib_sh_out ib_sh vss 100meg
cib_sh ib_sh vss 0.5p
rib_mon ib_mon ib_mon_feed 1
rib_mon_out ib_mon vss 100meg
cib_mon ib_mon vss 0.5p

* DAC output: a long NMOS stack, 1 Tohm and 0.2 pF
rik ik ik_feed 1
rik_out ik vss 1e12
cik ik vss 0.2p

* References from the rppd string: 50 kOhm into 6.9 pF
rvref vref_feed vref 50k
cvref vref vss 6.9p
rvref_sh vref_sh_feed vref_sh 50k
cvref_sh vref_sh vss 6.9p

* Routes to the blocks not drawn yet
cwire_csa_out csa_out vss 40f
cwire_pz_out pz_out vss 20f
cwire_s1 s1 vss 20f
cwire_shaper_out shaper_out vss 25f
cwire_ik ik vss 20f
.ends

.subckt bench_open vdd vss in test ik_feed vref_feed vref_sh_feed ib_csa_feed ib_sh_feed ib_mon_feed
+ mon_en mon amp_out csa_out s1a s1 s2a shaper_out
xchannel vdd vss in test ik_feed vref_feed vref_sh_feed ib_csa_feed ib_sh_feed ib_mon_feed
+ mon_en mon amp_out csa_out s1a s1 s2a shaper_out core_open
.ends

* Supply, bench references at the corner's levels, pins through source impedances
vvdd vdd 0 {vdd}
iib_csa ib_csa_feed 0 10u
iib_sh ib_sh_feed 0 5u
iib_mon ib_mon_feed 0 5u
iik ik_feed 0 {ik_level}
vvref vref_feed 0 {nodeset_vref}
vvref_sh vref_sh_feed 0 {nodeset_vref_sh}
vmon_en mon_en_drive 0 0
rmon_en mon_en_drive mon_en 1k
cmon mon 0 10p
vtest test_drive vdd {1.65-vdd}
rtest test_drive test 50
vevent event 0 0
xdetector in event detector
xdut vdd 0 in test ik_feed vref_feed vref_sh_feed ib_csa_feed ib_sh_feed ib_mon_feed mon_en mon
+ amp_out csa_out s1a s1 s2a shaper_out bench_open

* Shaper loops closed
vclose_s1 s1a s1 0
vclose_s2 s2a shaper_out 0
.include build/nodeset/core_open.spice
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
