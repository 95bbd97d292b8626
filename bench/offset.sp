comparator trip point search
.include netlist/comparator.spice
.include netlist/clock_generator.spice

vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 3n 100p 100p 49.9n 100n)
rclock clocksource clk 100

* input and reference through 100 ohm
vcommon vcm 0 dc {vdd/2}
vinputp sourcep vcm dc 0.03125
vinputn vcm sourcen dc 0.03125
vreferencep sourcerefp vcm dc 0.125
vreferencen vcm sourcerefn dc 0.125
rinputp sourcep inp 100
rinputn sourcen inn 100
rreferencep sourcerefp refp 100
rreferencen sourcerefn refn 100

xclock clk p1 p1b p1a p1ab p2 p2b p2a p2ab p2e p2eb strobe vdd 0 clock_generator
xcompare inp inn refp refn dout doutb p1 p1b p1a p1ab p2a p2ab strobe vdd 0 comparator

* phase loads of the whole stage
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
save dout doutb

* bracket, 40 mV either side of vref/4
set lower = 0.0225
set upper = 0.1025
let half = $lower/2
alter vinputp dc = half
alter vinputn dc = half
tran 100p 11n
meas tran decisionlow find v(dout) at=10.5n
meas tran decisionlowb find v(doutb) at=10.5n
if (decisionlow lt 0.3) & (decisionlowb gt 0.5)
  set lowok = 1
else
  set lowok = 0
end
destroy all
let half = $upper/2
alter vinputp dc = half
alter vinputn dc = half
tran 100p 11n
meas tran decisionhigh find v(dout) at=10.5n
meas tran decisionhighb find v(doutb) at=10.5n
if (decisionhigh gt 0.5) & (decisionhighb lt 0.3)
  set highok = 1
else
  set highok = 0
end
setplot const
destroy all

* binary search, eight conversions, 0.3 mV steps at the end
let step = 0
while step lt 8
  let middle = ($lower + $upper)/2
  set middlevalue = "$&middle"
  let half = middle/2
  alter vinputp dc = half
  alter vinputn dc = half
  tran 100p 11n
  meas tran decision find v(dout) at=10.5n
  meas tran decisionb find v(doutb) at=10.5n
  if (decision gt 0.5) & (decisionb lt 0.3)
    set upper = $middlevalue
  else
    set lower = $middlevalue
  end
  setplot const
  destroy all
  let step = step + 1
end

let trip = ($lower + $upper)/2
let offset = (trip - 0.0625)*1000
if $lowok + $highok eq 2
  echo "offset_mv = $&offset"
else
  echo "Error: trip point outside the search bracket"
end
.endc
.end
