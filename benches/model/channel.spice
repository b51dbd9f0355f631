model channel: whole channel with 3 fC at 5 us and 15 fC at 25 us from the detector (100 ns collection, 3 pF, 1 nA DC), noise off; then .noise at SHAPER_OUT referred to the detector current at 1, 3 and 6 pF, 1 nA DC with the detector's noise resistor off
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice

* V(EVENT) is the detector current in uA, so its AC unit is 1 uA at IN
vevent event 0 dc 0 ac 1 pwl(0 0 5u 0 5.001u {3f/tcoll*1e6} {5u+tcoll} {3f/tcoll*1e6} {5.001u+tcoll} 0
+ 25u 0 25.001u {15f/tcoll*1e6} {25u+tcoll} {15f/tcoll*1e6} {25.001u+tcoll} 0)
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
save xdut.shaper_out xdut.csa_out xdut.s1
tran 10n 32u
wrdata channel_pulses.txt v(xdut.shaper_out) v(xdut.csa_out) v(xdut.s1)
destroy all
foreach capacitance 1p 3p 6p
  alterparam cdet = $capacitance
  reset
  noise v(xdut.shaper_out) vevent dec 20 100 100meg
  setplot noise1
  wrdata channel_noise_$capacitance onoise_spectrum inoise_spectrum
  setplot const
  destroy all
end
.endc
.end
