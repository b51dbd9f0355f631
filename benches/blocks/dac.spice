trim DAC bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/dac.spice
.param vdd=3.3
.csparam vdd_level={vdd}

* supply, bias sink and trim pins
vdd vdd 0 {vdd}
ibias ib_dac 0 1u
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* output held at the reset's diode level
vik ik 0 2.74
xdac trim4 trim3 trim2 trim1 trim0 ib_dac ik vdd 0 dac

.control
set num_threads=1
echo dac: sweeping codes 0 to 31
let iout = vector(32)
let isup = vector(32)
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = (rest - 2 * floor(rest / 2)) * vdd_level
    let rest = floor(rest / 2)
    if bit = 0
      alter vt0 dc = $&level
    end
    if bit = 1
      alter vt1 dc = $&level
    end
    if bit = 2
      alter vt2 dc = $&level
    end
    if bit = 3
      alter vt3 dc = $&level
    end
    if bit = 4
      alter vt4 dc = $&level
    end
    let bit = bit + 1
  end
  op
  let iout[code] = -i(vik)
  let isup[code] = -i(vdd)
  let code = code + 1
end

* report output, ratio to code 12, largest and smallest step
let ratio = iout / iout[12]
let steps = vector(31)
let largest = 0
let smallest = 1
let k = 0
while k < 31
  let steps[k] = iout[k + 1] / iout[k] - 1
  if steps[k] > largest
    let largest = steps[k]
  end
  if steps[k] < smallest
    let smallest = steps[k]
  end
  let k = k + 1
end
let out0 = 1e9 * iout[0]
let out12 = 1e9 * iout[12]
let out31 = 1e9 * iout[31]
let tau0 = iout[12] / iout[0]
let tau31 = iout[12] / iout[31]
let steppct = 100 * largest
let smallpct = 100 * smallest
let sup0 = 1e6 * isup[0]
let sup31 = 1e6 * isup[31]
echo "ik_na_code0 = $&out0"
echo "ik_na_code12 = $&out12"
echo "ik_na_code31 = $&out31"
echo "tau_ratio_code0 = $&tau0"
echo "tau_ratio_code31 = $&tau31"
echo "largest_step_pct = $&steppct"
echo "smallest_step_pct = $&smallpct"
echo "supply_ua_code0 = $&sup0"
echo "supply_ua_code31 = $&sup31"
.endc
.end
