noise_table: .noise at SHAPER_OUT with every device's contribution (device noise and 1 nA detector shot noise through 2kT/(q Idark)) and the peak per electron of a 2 fC transient (resistor removed), 3 pF; an estimate
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=1
.param code=12 vth=2.5 mon_en=0 charge=2f
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
vevent event 0 dc 0 ac 1 pwl(0 0 10u 0 10.001u {charge/tcoll*1e6} {10u+tcoll} {charge/tcoll*1e6} {10.001u+tcoll} 0)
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

* Spectrum with one density per device (pts_per_summary)
echo "noise_table: noise analysis"
noise v(xdut.shaper_out) vevent dec 40 100 100meg 1
setplot noise1
set filetype=binary
write noise_table.raw
wrdata enc_noise.txt onoise_spectrum
setplot const

* Gain from the 2 fC pulse
echo "noise_table: 2 fC pulse"
alterparam noise_resistor = 0
reset
save xdut.shaper_out
tran 5n 17u
wrdata enc_pulse.txt v(xdut.shaper_out)
.endc
.end
