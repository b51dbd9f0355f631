* Test board around the channel

* Deck parameters used here: code (TRIM[4:0]), vth (volts), mon_en (0 or 1); vth_train (volts) is the board's own
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* Supply and reference
* The supply-rejection bench feeds VDD through the package (supply_impedance = 1):
* 2 nH into 1 nF of decoupling with 1 Ohm in series, and a step of vdd_step volts with a
* 20 ns edge at t_supply_step. It then also returns the channel's VSS (node vss, which
* only that bench connects) to the board ground through a package of its own, with a
* step of vss_step volts at the same time. The other benches keep ideal sources, because
* the channel's operating point at some codes and corners is lost to Newton with the
* package in place.
.param supply_impedance=0 vdd_step=0 vss_step=0 t_supply_step=40u
.if (supply_impedance == 1)
vvdd supply 0 pwl(0 {vdd} {t_supply_step} {vdd} {t_supply_step+20n} {vdd+vdd_step})
lsupply supply vdd 2n
csupply vdd decoupling 1n
rdecoupling decoupling 0 1
vvss ground_supply 0 pwl(0 0 {t_supply_step} 0 {t_supply_step+20n} {vss_step})
lground ground_supply vss 2n
cground vss ground_decoupling 1n
rground_decoupling ground_decoupling 0 1
.else
vvdd vdd 0 {vdd}
.endif
iiref vdd iref 5u

* Drive the pins through a tester's source impedance
vtrim4 trim4_drive 0 {vdd*bit4}
vtrim3 trim3_drive 0 {vdd*bit3}
vtrim2 trim2_drive 0 {vdd*bit2}
vtrim1 trim1_drive 0 {vdd*bit1}
vtrim0 trim0_drive 0 {vdd*bit0}
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
vmon_en mon_en_drive 0 {vdd*mon_en}
rmon_en mon_en_drive mon_en 1k
* VTH starts at vth and may step to vth_train by 2 us (the channel bench's threshold),
* so that every operating point is solved with the discriminator far from its threshold.
* The source and its filter are referenced to VDD, so that VTH moves with a supply step
* as the shaper's baseline does; vth and vth_train stay absolute levels at the nominal VDD.
.param vth_train={vth}
vvth vth_drive vdd pwl(0 {vth-vdd} 1u {vth-vdd} 2u {vth_train-vdd})
rvth vth_drive vth 1k
cvth vth vdd 10p
rtest test_drive test 50

* Loads: pad and probe on MON, next gate on HIT
cmon mon 0 10p
chit hit 0 50f

* Detector on IN
xdetector in event detector
