* rowcharge channel

* Channel with each loop closed at its amplifier output. The CSA's loop is closed through
* a 0 V source, the probe of its output current: with the branch on CSA_OUT, Newton holds
* the starting value there and converges at ss_cold with no gmin stepping, which it does
* not with the nets joined (design notes, "Operating points without stepping").
.subckt rowcharge VDD VSS IN TEST IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH HIT MON_EN MON
xchannel VDD VSS IN TEST IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH HIT MON_EN MON
+ AMP_OUT CSA_OUT S1 S1 SHAPER_OUT SHAPER_OUT rowcharge_open
vprobe_csa AMP_OUT CSA_OUT 0
.ends

* Channel with the CSA and shaper loops brought out at their amplifier outputs, so that
* a bench can break them (AMP_OUT, S1A and S2A are the amplifier sides)
.subckt rowcharge_open VDD VSS IN TEST IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH HIT MON_EN MON
+ AMP_OUT CSA_OUT S1A S1 S2A SHAPER_OUT

* Bias and references
xbias IREF VREF VREF_SH IB_CSA IB_SH IB_DISC IB_DAC IB_MON VDD VSS bias

* Front end
xcsa IN AMP_OUT IB_CSA VDD VSS csa
xreset IN TEST CSA_OUT VREF PZ_OUT IK VDD VSS reset
xdac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_DAC IK VDD VSS dac
xmonitor CSA_OUT MON MON_EN IB_MON VDD VSS monitor

* Shaper and discriminator
xshaper PZ_OUT S1A S1 S2A SHAPER_OUT VREF_SH IB_SH VDD VSS shaper
xdiscriminator SHAPER_OUT VTH HIT IB_DISC VDD VSS discriminator

* Estimated wire loads of the routes to blocks not drawn yet. IN lies inside the drawn
* core and has none; CSA_OUT keeps its load for the route to the monitor. The analog
* routes run over the VDD-tied plane, so their loads return to VDD, the signal ground.
* HIT's route stays off the plane and returns to VSS, to keep its edges out of VDD.
cwire_csa_out CSA_OUT VDD 40f
cwire_pz_out PZ_OUT VDD 20f
cwire_s1 S1 VDD 20f
cwire_shaper_out SHAPER_OUT VDD 25f
cwire_hit HIT VSS 10f
cwire_vth VTH VDD 10f
cwire_ik IK VDD 20f
cwire_vref VREF VDD 30f
cwire_vref_sh VREF_SH VDD 30f

.ends
