model front end: CSA, reset, DAC, bias and monitor with PZ_OUT held at VREF_SH by an ideal buffer; 1 fC at 3 us, 3 fC at 21 us and 15 fC at 39 us from the detector (100 ns collection, 3 pF, 1 nA DC), noise off
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0
.include benches/detector.spice
.include benches/board.spice

* Channel without its shaper and discriminator, under the channel's instance names so
* that the starting values and the tie of S apply
.subckt front_end_open VDD VSS IN TEST IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MON_EN MON CSA_OUT
xbias IREF VREF VREF_SH IB_CSA IB_SH IB_DISC IB_DAC IB_MON VDD VSS bias
xcsa IN CSA_OUT IB_CSA VDD VSS csa
xreset IN TEST CSA_OUT VREF PZ_OUT IK VDD VSS reset
xdac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_DAC IK_DAC VDD VSS dac
xmonitor CSA_OUT MON MON_EN IB_MON VDD VSS monitor

* Ammeter on the DAC output
vik IK IK_DAC 0

* Shaper input as an ideal virtual ground at VREF_SH; the buffer keeps the signal
* current out of the reference filter
epz pz_hold VSS VREF_SH VSS 1
vpz PZ_OUT pz_hold 0

* Bias diodes of the shaper and discriminator as loads of their mirrors
xload_sh IB_SH IB_SH VDD VDD sg13_hv_pmos w=8u l=2u ng=4
xload_disc IB_DISC IB_DISC VDD VDD sg13_hv_pmos w=2u l=4u ng=1

* Estimated wire loads, as in the channel
cwire_csa_out CSA_OUT VSS 40f
cwire_pz_out PZ_OUT VSS 20f
cwire_ik IK VSS 20f
cwire_vref VREF VSS 30f
cwire_vref_sh VREF_SH VSS 30f
.ends

* HIT has no driver here, so it is held low
.subckt front_end VDD VSS IN TEST IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH HIT MON_EN MON
xchannel VDD VSS IN TEST IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MON_EN MON CSA_OUT front_end_open
rhit HIT VSS 1meg
.ends

vevent event 0 pwl(0 0 3u 0 3.001u {1f/tcoll*1e6} {3u+tcoll} {1f/tcoll*1e6} {3.001u+tcoll} 0
+ 21u 0 21.001u {3f/tcoll*1e6} {21u+tcoll} {3f/tcoll*1e6} {21.001u+tcoll} 0
+ 39u 0 39.001u {15f/tcoll*1e6} {39u+tcoll} {15f/tcoll*1e6} {39.001u+tcoll} 0)
vtest test_drive vdd {1.65-vdd}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon front_end

* The channel's starting values without the nodes of the shaper and discriminator,
* written into the run's folder by benches/model.py
.include front_end_nodeset.spice
.include benches/hold.spice

.control
set num_threads=1
* Operating point from the nearest corner's starting values
set probe_node = xdut.csa_out
.include benches/op_probe.control
reset
save xdut.csa_out i(v.xdut.xchannel.vpz) i(v.xdut.xchannel.vik)
tran 10n 44u
wrdata front_end.txt v(xdut.csa_out) i(v.xdut.xchannel.vpz) i(v.xdut.xchannel.vik)
.endc
.end
