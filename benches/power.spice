power: quiescent power from VDD including IREF, channel at rest with MON_EN low, 1 nA dark current DC, no noise
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
vevent event 0 0
vtest test_drive vdd {1.65-vdd}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include build/nodeset/channel.spice
.include benches/hold.spice
.control
set num_threads=1
* Operating point from the nearest corner's starting values
set probe_node = xdut.csa_out
.include benches/op_probe.control
* The tie of S opens at 0.5 us; read the quiescent current later
reset
save vdd i(vvdd) xdut.csa_out xdut.shaper_out
tran 20n 20u
meas tran supply avg v(vdd) from=10u to=20u
meas tran current avg i(vvdd) from=10u to=20u
meas tran csa_out_v avg v(xdut.csa_out) from=10u to=20u
let power_mw = -supply*current*1000
echo "power_mw = $&power_mw"
.endc
.end
