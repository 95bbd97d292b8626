clock generator phase timing
.include netlist/clock_generator.spice

vsupply vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
rclock source clk 100

xclock clk p1 p1b p1a p1ab p2 p2b p2a p2ab p2e p2eb strobe vdd 0 clock_generator

* switch and bootstrap gate loads
xload1 p1 0 cparasitic c=150f
xload2 p1b 0 cparasitic c=150f
xload3 p1a 0 cparasitic c=150f
xload4 p1ab 0 cparasitic c=150f
xload5 p2 0 cparasitic c=150f
xload6 p2b 0 cparasitic c=150f
xload7 p2a 0 cparasitic c=150f
xload8 p2ab 0 cparasitic c=150f
xload9 p2e 0 cparasitic c=50f
xload10 p2eb 0 cparasitic c=50f
xload11 strobe 0 cparasitic c=50f

* the first direct operating-point iteration can diverge to nan at ss_cold, so start from gmin stepping
.option noopiter

.control
set num_threads=1
save vdd p1 p1b p1a p1ab p2 p2b p2a p2ab p2e p2eb strobe vsupply#branch
tran 50p 230n
let half = 0.5*v(vdd)[0]

* amplify edges of the second period
meas tran p1a_fall when v(p1a)=half fall=1 td=105n
meas tran p1_fall when v(p1)=half fall=1 td=105n
meas tran p2a_rise when v(p2a)=half rise=1 td=105n
meas tran p2_rise when v(p2)=half rise=1 td=105n
meas tran strobe_rise when v(strobe)=half rise=1 td=105n
meas tran p1ab_rise when v(p1ab)=half rise=1 td=105n
meas tran p1b_rise when v(p1b)=half rise=1 td=105n
meas tran p2ab_fall when v(p2ab)=half fall=1 td=105n
meas tran p2b_fall when v(p2b)=half fall=1 td=105n
meas tran p2e_rise when v(p2e)=half rise=1 td=105n
meas tran p2eb_fall when v(p2eb)=half fall=1 td=105n

* sample edges of the second period
meas tran p2e_fall when v(p2e)=half fall=1 td=155n
meas tran p2_fall when v(p2)=half fall=1 td=155n
meas tran p2a_fall when v(p2a)=half fall=1 td=155n
meas tran strobe_fall when v(strobe)=half fall=1 td=155n
meas tran p1_rise when v(p1)=half rise=1 td=155n
meas tran p1a_rise when v(p1a)=half rise=1 td=155n
meas tran p2eb_rise when v(p2eb)=half rise=1 td=155n
meas tran p2b_rise when v(p2b)=half rise=1 td=155n
meas tran p2ab_rise when v(p2ab)=half rise=1 td=155n
meas tran p1b_fall when v(p1b)=half fall=1 td=155n
meas tran p1ab_fall when v(p1ab)=half fall=1 td=155n
meas tran p1_next when v(p1)=half fall=1 td=205n

* supply current over one whole period
meas tran supply_charge integ vsupply#branch from=110n to=210n

let lead_p1a_p1 = (p1_fall - p1a_fall)*1e9
let gap_p1_p2 = (p2_rise - p1_fall)*1e9
let gap_p1_p2a = (p2a_rise - p1_fall)*1e9
let lead_p2a_p2 = (p2_rise - p2a_rise)*1e9
let lag_p2a_strobe = (strobe_rise - p2a_rise)*1e9
let lead_p2e_p2 = (p2_fall - p2e_fall)*1e9
let lead_p2e_p2a = (p2a_fall - p2e_fall)*1e9
let lag_p2_strobe = (strobe_fall - p2_fall)*1e9
let gap_p2_p1 = (p1_rise - p2_fall)*1e9
let gap_p2a_p1a = (p1a_rise - p2a_fall)*1e9
let high_p1 = (p1_next - p1_rise)*1e9
let high_p2 = (p2_fall - p2_rise)*1e9
let current = -supply_charge/100n*1e6

* complement skew, worst edge
let skews = vector(10)
let skews[0] = abs(p1ab_rise - p1a_fall)
let skews[1] = abs(p1b_rise - p1_fall)
let skews[2] = abs(p2ab_fall - p2a_rise)
let skews[3] = abs(p2b_fall - p2_rise)
let skews[4] = abs(p2eb_fall - p2e_rise)
let skews[5] = abs(p2eb_rise - p2e_fall)
let skews[6] = abs(p2b_rise - p2_fall)
let skews[7] = abs(p2ab_rise - p2a_fall)
let skews[8] = abs(p1b_fall - p1_rise)
let skews[9] = abs(p1ab_fall - p1a_rise)
let skew = vecmax(skews)*1e12

* phase order
let order = 1
if p1_fall <= p1a_fall
  let order = 0
end
if p2a_rise <= p1_fall
  let order = 0
end
if p2_rise <= p2a_rise
  let order = 0
end
if strobe_rise <= p2a_rise
  let order = 0
end
if p2_fall <= p2e_fall
  let order = 0
end
if p2a_fall < p2_fall
  let order = 0
end
if strobe_fall <= p2_fall
  let order = 0
end
if p1_rise <= p2_fall
  let order = 0
end
if p1a_rise <= p2a_fall
  let order = 0
end

if order = 1
  echo "lead_p1a_p1_ns = $&lead_p1a_p1"
  echo "gap_p1_p2_ns = $&gap_p1_p2"
  echo "gap_p1_p2a_ns = $&gap_p1_p2a"
  echo "lead_p2a_p2_ns = $&lead_p2a_p2"
  echo "lag_p2a_strobe_ns = $&lag_p2a_strobe"
  echo "lead_p2e_p2_ns = $&lead_p2e_p2"
  echo "lead_p2e_p2a_ns = $&lead_p2e_p2a"
  echo "lag_p2_strobe_ns = $&lag_p2_strobe"
  echo "gap_p2_p1_ns = $&gap_p2_p1"
  echo "gap_p2a_p1a_ns = $&gap_p2a_p1a"
  echo "high_p1_ns = $&high_p1"
  echo "high_p2_ns = $&high_p2"
  echo "complement_skew_ps = $&skew"
  echo "supply_current_ua = $&current"
else
  echo "Error: phases out of order"
end
.endc
.end
