sub-ADC residue range over an input ramp
.include netlist/sub_adc.spice
.include netlist/comparator.spice

vsupply vdd 0 {vdd}

* phases as the clock generator gives them at tt, 100 ps edges
vphasep1a sourcep1a 0 pulse({vdd} 0 50n 100p 100p 53.4n 100n)
vphasep1ab sourcep1ab 0 pulse(0 {vdd} 50n 100p 100p 53.4n 100n)
vphasep1 sourcep1 0 pulse({vdd} 0 51n 100p 100p 52.4n 100n)
vphasep1b sourcep1b 0 pulse(0 {vdd} 51n 100p 100p 52.4n 100n)
vphasep2a sourcep2a 0 pulse(0 {vdd} 51.7n 100p 100p 51.4n 100n)
vphasep2ab sourcep2ab 0 pulse({vdd} 0 51.7n 100p 100p 51.4n 100n)
vphasestrobe sourcestrobe 0 pulse(0 {vdd} 52.1n 100p 100p 51n 100n)
vphasep2 sourcep2 0 pulse(0 {vdd} 52.6n 100p 100p 50n 100n)
vphasep2b sourcep2b 0 pulse({vdd} 0 52.6n 100p 100p 50n 100n)
rphasep1a sourcep1a p1a 100
rphasep1ab sourcep1ab p1ab 100
rphasep1 sourcep1 p1 100
rphasep1b sourcep1b p1b 100
rphasep2a sourcep2a p2a 100
rphasep2ab sourcep2ab p2ab 100
rphasestrobe sourcestrobe strobe 100
rphasep2 sourcep2 p2 100
rphasep2b sourcep2b p2b 100

* staircase from -110 mV in 5 mV steps, one step a conversion, changed during p2
vcommon vcm 0 dc {vdd/2}
vinputp sourcep vcm pwl(0 -0.055 74.9n -0.055 75n -0.0525 174.9n -0.0525 175n -0.05 274.9n -0.05
+ 275n -0.0475 374.9n -0.0475 375n -0.045 474.9n -0.045 475n -0.0425 574.9n -0.0425
+ 575n -0.04 674.9n -0.04 675n -0.0375 774.9n -0.0375 775n -0.035 874.9n -0.035
+ 875n -0.0325 974.9n -0.0325 975n -0.03 1074.9n -0.03 1075n -0.0275 1174.9n -0.0275
+ 1175n -0.025 1274.9n -0.025 1275n -0.0225 1374.9n -0.0225 1375n -0.02 1474.9n -0.02
+ 1475n -0.0175 1574.9n -0.0175 1575n -0.015 1674.9n -0.015 1675n -0.0125 1774.9n -0.0125
+ 1775n -0.01 1874.9n -0.01 1875n -0.0075 1974.9n -0.0075 1975n -0.005 2074.9n -0.005
+ 2075n -0.0025 2174.9n -0.0025 2175n 0 2274.9n 0 2275n 0.0025 2374.9n 0.0025
+ 2375n 0.005 2474.9n 0.005 2475n 0.0075 2574.9n 0.0075 2575n 0.01 2674.9n 0.01
+ 2675n 0.0125 2774.9n 0.0125 2775n 0.015 2874.9n 0.015 2875n 0.0175 2974.9n 0.0175
+ 2975n 0.02 3074.9n 0.02 3075n 0.0225 3174.9n 0.0225 3175n 0.025 3274.9n 0.025
+ 3275n 0.0275 3374.9n 0.0275 3375n 0.03 3474.9n 0.03 3475n 0.0325 3574.9n 0.0325
+ 3575n 0.035 3674.9n 0.035 3675n 0.0375 3774.9n 0.0375 3775n 0.04 3874.9n 0.04
+ 3875n 0.0425 3974.9n 0.0425 3975n 0.045 4074.9n 0.045 4075n 0.0475 4174.9n 0.0475
+ 4175n 0.05 4274.9n 0.05 4275n 0.0525 4374.9n 0.0525 4375n 0.055)
vinputn sourcen vcm pwl(0 0.055 74.9n 0.055 75n 0.0525 174.9n 0.0525 175n 0.05 274.9n 0.05
+ 275n 0.0475 374.9n 0.0475 375n 0.045 474.9n 0.045 475n 0.0425 574.9n 0.0425
+ 575n 0.04 674.9n 0.04 675n 0.0375 774.9n 0.0375 775n 0.035 874.9n 0.035
+ 875n 0.0325 974.9n 0.0325 975n 0.03 1074.9n 0.03 1075n 0.0275 1174.9n 0.0275
+ 1175n 0.025 1274.9n 0.025 1275n 0.0225 1374.9n 0.0225 1375n 0.02 1474.9n 0.02
+ 1475n 0.0175 1574.9n 0.0175 1575n 0.015 1674.9n 0.015 1675n 0.0125 1774.9n 0.0125
+ 1775n 0.01 1874.9n 0.01 1875n 0.0075 1974.9n 0.0075 1975n 0.005 2074.9n 0.005
+ 2075n 0.0025 2174.9n 0.0025 2175n -0 2274.9n -0 2275n -0.0025 2374.9n -0.0025
+ 2375n -0.005 2474.9n -0.005 2475n -0.0075 2574.9n -0.0075 2575n -0.01 2674.9n -0.01
+ 2675n -0.0125 2774.9n -0.0125 2775n -0.015 2874.9n -0.015 2875n -0.0175 2974.9n -0.0175
+ 2975n -0.02 3074.9n -0.02 3075n -0.0225 3174.9n -0.0225 3175n -0.025 3274.9n -0.025
+ 3275n -0.0275 3374.9n -0.0275 3375n -0.03 3474.9n -0.03 3475n -0.0325 3574.9n -0.0325
+ 3575n -0.035 3674.9n -0.035 3675n -0.0375 3774.9n -0.0375 3775n -0.04 3874.9n -0.04
+ 3875n -0.0425 3974.9n -0.0425 3975n -0.045 4074.9n -0.045 4075n -0.0475 4174.9n -0.0475
+ 4175n -0.05 4274.9n -0.05 4275n -0.0525 4374.9n -0.0525 4375n -0.055)
vreferencep sourcerefp vcm dc 0.125
vreferencen vcm sourcerefn dc 0.125
rinputp sourcep vinp 100
rinputn sourcen vinn 100
rreferencep sourcerefp vrefp 100
rreferencen sourcerefn vrefn 100

xsubadc vinp vinn vrefp vrefn p1 p1b p1a p1ab p2 p2b p2a p2ab strobe dp dn selp selpb seln selnb selz selzb vdd 0 sub_adc

* DAC switch drivers
xload1 selp 0 cparasitic c=50f
xload2 selpb 0 cparasitic c=50f
xload3 seln 0 cparasitic c=50f
xload4 selnb 0 cparasitic c=50f
xload5 selz 0 cparasitic c=50f
xload6 selzb 0 cparasitic c=50f

* the first direct operating-point iteration can diverge to nan at ss_cold, so start from gmin stepping
.option noopiter

.control
set num_threads=1
save vdd dp dn
tran 500p 4505n
let half = 0.5*v(vdd)[0]

* stage transfer 2 vin - D vref applied to the sub-ADC decisions
let peak = 0
let valid = 1
let k = 0
while k lt 45
  let tread = 95n + k*100n
  meas tran upper find v(dp) at=$&tread
  meas tran lower find v(dn) at=$&tread
  let code = (upper gt half) - (lower gt half)
  if (upper gt half) & (lower gt half)
    let valid = 0
  end
  let level = -0.11 + k*0.005
  let residue = abs(2*level - code*0.25)
  if residue gt peak
    let peak = residue
  end
  let k = k + 1
end

let peak_mv = peak*1000
if valid eq 1
  echo "residue_peak_mv = $&peak_mv"
else
  echo "Error: both comparators high in one conversion"
end
.endc
.end
