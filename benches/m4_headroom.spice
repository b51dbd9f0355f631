m4_headroom: voltage across the compensation source M4 (a stack of four from VDD to IN) in the whole channel's operating point, 3 pF, 1 nA dark current DC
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
reset
op
* Stack across the input device's VSG; the device at IN is the one that leaves saturation
let stack_v = v(vdd) - v(in)
let bottom_vds = v(xdut.xchannel.xreset.m4_3) - v(in)
echo "stack_v = $&stack_v"
echo "bottom_vds_v = $&bottom_vds"
echo "s_v = $&v(xdut.xchannel.xreset.s)"
.endc
.end
