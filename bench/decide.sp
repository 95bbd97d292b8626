sub-ADC decisions around both thresholds
.include netlist/sub_adc.spice
.include netlist/comparator.spice
.include netlist/clock_generator.spice

vsupply vdd 0 {vdd}
vsupplyadc vddadc 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclock clocksource clk 100

* differential input steps during p2, 100 ps edges
* conversions at +200 +100 +63.5 +61.5 0 -61.5 -63.5 -100 -200 mV
vcommon vcm 0 dc {vdd/2}
vinputp sourcep vcm pwl(0 0.1 74.9n 0.1 75n 0.05 174.9n 0.05 175n 0.03175 274.9n 0.03175
+ 275n 0.03075 374.9n 0.03075 375n 0 474.9n 0 475n -0.03075 574.9n -0.03075
+ 575n -0.03175 674.9n -0.03175 675n -0.05 774.9n -0.05 775n -0.1)
vinputn sourcen vcm pwl(0 -0.1 74.9n -0.1 75n -0.05 174.9n -0.05 175n -0.03175 274.9n -0.03175
+ 275n -0.03075 374.9n -0.03075 375n -0 474.9n -0 475n 0.03075 574.9n 0.03075
+ 575n 0.03175 674.9n 0.03175 675n 0.05 774.9n 0.05 775n 0.1)
vreferencep sourcerefp vcm dc 0.125
vreferencen vcm sourcerefn dc 0.125
rinputp sourcep vinp 100
rinputn sourcen vinn 100
rreferencep sourcerefp vrefp 100
rreferencen sourcerefn vrefn 100

xclock clk p1 p1b p1a p1ab p2 p2b p2a p2ab p2e p2eb strobe vdd 0 clock_generator
xsubadc vinp vinn vrefp vrefn p1 p1b p1a p1ab p2 p2b p2a p2ab strobe dp dn selp selpb seln selnb selz selzb vddadc 0 sub_adc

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
xload12 selp 0 cparasitic c=50f
xload13 selpb 0 cparasitic c=50f
xload14 seln 0 cparasitic c=50f
xload15 selnb 0 cparasitic c=50f
xload16 selz 0 cparasitic c=50f
xload17 selzb 0 cparasitic c=50f

* the first direct operating-point iteration can diverge to nan at ss_cold, so start from gmin stepping
.option noopiter

.control
set num_threads=1
save vdd p2 strobe dp dn selp selpb seln selnb selz selzb vsupplyadc#branch
tran 100p 950n
let half = 0.5*v(vdd)[0]
compose wantp values 1 1 1 0 0 0 0 0 0
compose wantn values 0 0 0 0 0 0 1 1 1

let right = 1
let slowest = 0
let latch = 0
let k = 0
while k lt 9
  let tread = 95n + k*100n
  let tstart = 45n + k*100n

  * decisions and selects near the end of p2
  meas tran upper find v(dp) at=$&tread
  meas tran lower find v(dn) at=$&tread
  meas tran plus find v(selp) at=$&tread
  meas tran plusb find v(selpb) at=$&tread
  meas tran minus find v(seln) at=$&tread
  meas tran minusb find v(selnb) at=$&tread
  meas tran zero find v(selz) at=$&tread
  meas tran zerob find v(selzb) at=$&tread
  let gotp = upper gt half
  let gotn = lower gt half
  let gotz = (gotp eq 0) & (gotn eq 0)
  if (gotp ne wantp[k]) | (gotn ne wantn[k])
    let right = 0
  end
  if ((plus gt half) ne gotp) | ((plusb gt half) eq gotp)
    let right = 0
  end
  if ((minus gt half) ne gotn) | ((minusb gt half) eq gotn)
    let right = 0
  end
  if ((zero gt half) ne gotz) | ((zerob gt half) eq gotz)
    let right = 0
  end

  * select delay after p2 and latch delay after the strobe, for D of plus or minus one
  meas tran amplify when v(p2)=half rise=1 td=$&tstart
  meas tran fired when v(strobe)=half rise=1 td=$&tstart
  if wantp[k] eq 1
    meas tran select when v(selp)=half rise=1 td=$&tstart
    meas tran decided when v(dp)=half rise=1 td=$&tstart
    let delay = select - amplify
    if delay gt slowest
      let slowest = delay
    end
    if decided - fired gt latch
      let latch = decided - fired
    end
  end
  if wantn[k] eq 1
    meas tran select when v(seln)=half rise=1 td=$&tstart
    meas tran decided when v(dn)=half rise=1 td=$&tstart
    let delay = select - amplify
    if delay gt slowest
      let slowest = delay
    end
    if decided - fired gt latch
      let latch = decided - fired
    end
  end
  let k = k + 1
end

* sub-ADC supply over the nine conversions
meas tran adc_charge integ vsupplyadc#branch from=50n to=950n
let adc_current = -adc_charge/900n*1e6

let slowest_ns = slowest*1e9
let latch_ns = latch*1e9
echo "decision_delay_ns = $&slowest_ns"
echo "latch_delay_ns = $&latch_ns"
echo "decisions_right = $&right"
echo "subadc_current_ua = $&adc_current"
.endc
.end
