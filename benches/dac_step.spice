dac_step: DAC output current at codes 15 and 16 into a diode-level load, the step at the MSB transition in units of the code-15 unit current; bias from IREF
.param b4=0 b3=1 b2=1 b1=1 b0=1

* Supply, reference and the bias that feeds the DAC
vvdd vdd 0 {vdd}
iiref vdd iref 5u
xbias iref vref vref_sh ib_csa ib_sh ib_disc ib_dac ib_mon vdd 0 bias

* Trim pins through the tester's 1 kOhm
vtrim4 trim4_drive 0 {vdd*b4}
vtrim3 trim3_drive 0 {vdd*b3}
vtrim2 trim2_drive 0 {vdd*b2}
vtrim1 trim1_drive 0 {vdd*b1}
vtrim0 trim0_drive 0 {vdd*b0}
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
xdac trim4 trim3 trim2 trim1 trim0 ib_dac ik vdd 0 dac

* Output held where the reset's Ik diode holds it
vik ik vdd -0.6

.control
set num_threads=1
op
let current = abs(i(vik))
set current15 = "$&current"
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
op
let current16 = abs(i(vik))
let current15 = $current15
* The base is 18 units, so code 15 carries 33
let msb_step_units = (current16 - current15) / (current15 / 33)
let ik15_na = current15 * 1e9
echo "ik15_na = $&ik15_na"
echo "msb_step_units = $&msb_step_units"
.endc
.end
