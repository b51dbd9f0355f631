rate_limit: whole channel at 3 pF and 1 nA dark current DC, noise off; 15 fC every 10 us (1.5 nA mean, above the reset's Ik/2) for 400 us from 20 us, then nothing to 1.5 ms, with VTH at the baseline plus 0.8 fC from a 3 fC event
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0 train=0
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
vtest test_drive vdd {1.65-vdd}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include build/nodeset/channel.spice
.include benches/hold.spice

* Events: one 3 fC at 5 us to set VTH, then the train of forty 15 fC with 1 ns edges
.if (train == 0)
vevent event 0 pwl(0 0 5u 0 5.001u {3f/tcoll*1e6} {5u+tcoll} {3f/tcoll*1e6} {5.001u+tcoll} 0)
.else
vevent event 0 pulse(0 {15f/tcoll*1e6} 20u 1n 1n {tcoll-1n} 10u 40)
.endif

.control
set num_threads=1
* Operating point from the nearest corner's starting values
set probe_node = xdut.csa_out
echo "rate_limit: operating point"
.include benches/op_probe.control
reset

* Set the threshold from the 3 fC event
echo "rate_limit: 3 fC calibration"
save xdut.shaper_out
tran 50n 20u
meas tran base avg v(xdut.shaper_out) from=1u to=5u
meas tran top max v(xdut.shaper_out) from=5u to=15u
let threshold = base + 0.8 * (top - base) / 3
echo "vth_v = $&threshold"
alterparam vth_train = $&threshold
destroy all

* Run the train and the recovery
echo "rate_limit: train of 15 fC every 10 us and recovery to 1.5 ms"
alterparam train = 1
reset
save xdut.csa_out xdut.xchannel.xreset.s xdut.shaper_out hit
tran 100n 1.5m 0 100n
wrdata rate_limit.txt v(xdut.csa_out) v(xdut.xchannel.xreset.s) v(xdut.shaper_out) v(hit)
.endc
.end
