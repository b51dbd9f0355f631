reset_loop: CSA_OUT for 300 us after a 15 fC event from the detector (100 ns collection, 3 pF, 1 nA DC), noise off
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0 charge=15f
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
vevent event 0 pwl(0 0 10u 0 10.001u {charge/tcoll*1e6} {10u+tcoll} {charge/tcoll*1e6} {10.001u+tcoll} 0)
vtest test_drive vdd {1.65-vdd}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include build/nodeset/channel.spice
.include benches/hold.spice
.control
set num_threads=1
* Operating point from the nearest corner's starting values
set probe_node = xdut.csa_out
.include benches/op_probe.control
reset
save xdut.csa_out
tran 50n 310u
wrdata reset_loop.txt v(xdut.csa_out)
.endc
.end
