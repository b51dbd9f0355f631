channel: whole channel at 3 pF with 1 nA dark current and its seeded shot noise on; a 3 fC event without noise sets VTH at the baseline plus 0.8 fC and gives the peaking time, an event train is counted on HIT, and the train's quiet noise, less the same train without noise, is held against .noise of the shot noise alone
.param cdet=3p idark=1n tcoll=100n shot_noise=1 noise_current=1n noise_step=10n noise_resistor=1
.param code=12 vth=2.5 mon_en=0
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
vtest test_drive vdd {1.65-vdd}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include build/nodeset/channel.spice
.include benches/hold.spice

* Events: 3 fC to calibrate, 0.3 fC that must not fire, 1.5, 3 and 8 fC,
* ten 15 fC at 20 us spacing, and 1.5 fC 20 us after the burst
vevent event 0 dc 0 ac 1 pwl(
+ 0 0 5u 0 5.001u {3f/tcoll*1e6} {5u+tcoll} {3f/tcoll*1e6} {5.001u+tcoll} 0
+ 30u 0 30.001u {0.3f/tcoll*1e6} {30u+tcoll} {0.3f/tcoll*1e6} {30.001u+tcoll} 0 60u 0
+ 60.001u {1.5f/tcoll*1e6} {60u+tcoll} {1.5f/tcoll*1e6} {60.001u+tcoll} 0 90u 0 90.001u {3f/tcoll*1e6}
+ {90u+tcoll} {3f/tcoll*1e6} {90.001u+tcoll} 0 120u 0 120.001u {8f/tcoll*1e6} {120u+tcoll} {8f/tcoll*1e6}
+ {120.001u+tcoll} 0 150u 0 150.001u {15f/tcoll*1e6} {150u+tcoll} {15f/tcoll*1e6} {150.001u+tcoll} 0
+ 170u 0 170.001u {15f/tcoll*1e6} {170u+tcoll} {15f/tcoll*1e6} {170.001u+tcoll} 0 190u 0
+ 190.001u {15f/tcoll*1e6} {190u+tcoll} {15f/tcoll*1e6} {190.001u+tcoll} 0 210u 0 210.001u {15f/tcoll*1e6}
+ {210u+tcoll} {15f/tcoll*1e6} {210.001u+tcoll} 0 230u 0 230.001u {15f/tcoll*1e6} {230u+tcoll} {15f/tcoll*1e6}
+ {230.001u+tcoll} 0 250u 0 250.001u {15f/tcoll*1e6} {250u+tcoll} {15f/tcoll*1e6} {250.001u+tcoll} 0
+ 270u 0 270.001u {15f/tcoll*1e6} {270u+tcoll} {15f/tcoll*1e6} {270.001u+tcoll} 0 290u 0
+ 290.001u {15f/tcoll*1e6} {290u+tcoll} {15f/tcoll*1e6} {290.001u+tcoll} 0 310u 0 310.001u {15f/tcoll*1e6}
+ {310u+tcoll} {15f/tcoll*1e6} {310.001u+tcoll} 0 330u 0 330.001u {15f/tcoll*1e6} {330u+tcoll} {15f/tcoll*1e6}
+ {330.001u+tcoll} 0 350u 0 350.001u {1.5f/tcoll*1e6} {350u+tcoll} {1.5f/tcoll*1e6} {350.001u+tcoll} 0)

.control
set num_threads=1
* Operating point from the nearest corner's starting values
set probe_node = xdut.csa_out
echo "channel: operating point"
.include benches/op_probe.control
reset

* Shot noise alone at SHAPER_OUT, for the check of the train's noise
echo "channel: noise of the dark current"
noise v(xdut.shaper_out) vevent dec 40 100 100meg 1
setplot noise1
wrdata channel_shot_noise.txt onoise_r.xdetector.rshot
setplot const
alterparam noise_resistor = 0

* Threshold from the 3 fC event, without the shot noise, so that the gain, the baseline
* and the peaking time are read from the pulse alone and not from a noise peak near it
alterparam shot_noise = 0
reset
echo "channel: 3 fC calibration to 20 us"
save xdut.shaper_out hit
tran 5n 20u
wrdata channel_calibration.txt v(xdut.shaper_out)
meas tran base avg v(xdut.shaper_out) from=1u to=5u
meas tran top max v(xdut.shaper_out) from=5u to=15u
let threshold = base + 0.8 * (top - base) / 3
echo "vth_v = $&threshold"
alterparam vth_train = $&threshold

* Event train with the shot noise held for 80 ns
* Each draw is held for 80 ns instead of 10 ns, because ngspice takes no step longer
* than the noise step. The hold must be a whole multiple of the maximum step, here 80 ns
* itself, since at a half-integer ratio trrandom keeps its first draw for the whole run
* (the bench's check of the train's noise fails on a frozen draw). The density stays
* 2q Idark within 0.2 % up to 160 kHz, where the shaper passes most, and within 4 %
* at 1 MHz; the step shrinks by itself at HIT's edges.
echo "channel: event train to 380 us"
alterparam noise_step = 80n
alterparam shot_noise = 1
reset
tran 40n 380u 0 80n
wrdata channel_train.txt v(hit) v(xdut.shaper_out)

* The same train with the shot noise off: the bench reads the noise in the difference of
* the two trains, so that the pulses' tails and the baseline's slow moves after the burst
* stay out of it. With no noise to hold, a 100 ns step gives the same SHAPER_OUT in the
* quiet windows within 3 uV rms (one run of both steps at tt)
echo "channel: event train without noise to 380 us"
alterparam shot_noise = 0
reset
tran 40n 380u 0 100n
wrdata channel_train_still.txt v(xdut.shaper_out)
.endc
.end
