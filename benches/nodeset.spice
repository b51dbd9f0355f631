nodeset: operating point of the channel at tt, code 12, 1 nA dark current, found with the holds and written out as starting values for every bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/csa.spice
.include ../../build/netlist/reset.spice
.include ../../build/netlist/dac.spice
.include ../../build/netlist/monitor.spice
.include ../../build/netlist/shaper.spice
.include ../../build/netlist/discriminator.spice
.param vdd=3.3
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0
.include ../../benches/detector.spice
.include ../../spice/rowcharge.spice
.include ../../benches/board.spice
vevent event 0 0
vtest test_drive 0 1.65
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include ../../benches/hold.spice
.options method=gear reltol=1e-4 itl1=1000 itl2=1000
.control
op
print all > channel_op.txt
.endc
.end
