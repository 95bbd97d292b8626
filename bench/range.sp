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

* two staircases across the thresholds, -90 to -40 mV and +40 to +90 mV in 5 mV steps,
* one step a conversion, changed during p2
vcommon vcm 0 dc {vdd/2}
vinputp sourcep vcm pwl(0 -0.045 74.9n -0.045 75n -0.0425 174.9n -0.0425 175n -0.04
+ 274.9n -0.04 275n -0.0375 374.9n -0.0375 375n -0.035 474.9n -0.035 475n -0.0325
+ 574.9n -0.0325 575n -0.03 674.9n -0.03 675n -0.0275 774.9n -0.0275 775n -0.025
+ 874.9n -0.025 875n -0.0225 974.9n -0.0225 975n -0.02 1074.9n -0.02 1075n 0.02
+ 1174.9n 0.02 1175n 0.0225 1274.9n 0.0225 1275n 0.025 1374.9n 0.025 1375n 0.0275
+ 1474.9n 0.0275 1475n 0.03 1574.9n 0.03 1575n 0.0325 1674.9n 0.0325 1675n 0.035
+ 1774.9n 0.035 1775n 0.0375 1874.9n 0.0375 1875n 0.04 1974.9n 0.04 1975n 0.0425
+ 2074.9n 0.0425 2075n 0.045)
vinputn sourcen vcm pwl(0 0.045 74.9n 0.045 75n 0.0425 174.9n 0.0425 175n 0.04
+ 274.9n 0.04 275n 0.0375 374.9n 0.0375 375n 0.035 474.9n 0.035 475n 0.0325
+ 574.9n 0.0325 575n 0.03 674.9n 0.03 675n 0.0275 774.9n 0.0275 775n 0.025
+ 874.9n 0.025 875n 0.0225 974.9n 0.0225 975n 0.02 1074.9n 0.02 1075n -0.02
+ 1174.9n -0.02 1175n -0.0225 1274.9n -0.0225 1275n -0.025 1374.9n -0.025 1375n -0.0275
+ 1474.9n -0.0275 1475n -0.03 1574.9n -0.03 1575n -0.0325 1674.9n -0.0325 1675n -0.035
+ 1774.9n -0.035 1775n -0.0375 1874.9n -0.0375 1875n -0.04 1974.9n -0.04 1975n -0.0425
+ 2074.9n -0.0425 2075n -0.045)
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
tran 1n 2205n
let half = 0.5*v(vdd)[0]

* stage transfer 2 vin - D vref applied to the sub-ADC decisions
let peak = 0
let valid = 1
let k = 0
while k lt 22
  let tread = 95n + k*100n
  meas tran upper find v(dp) at=$&tread
  meas tran lower find v(dn) at=$&tread
  let code = (upper gt half) - (lower gt half)
  if (upper gt half) & (lower gt half)
    let valid = 0
  end
  let level = -0.09 + k*0.005 + (k gt 10)*0.075
  let residue = abs(2*level - code*0.25)
  if residue gt peak
    let peak = residue
  end
  let k = k + 1
end

* The residue is 2 vin - D vref with the decisions of these comparators alone. The
* stage's own offset under mismatch (the inverters' input offset over beta and the
* switch charge) is not in it; the mismatch run of the whole stage gives that.
let peak_mv = peak*1000
if valid eq 1
  echo "residue_peak_mv = $&peak_mv"
else
  echo "Error: both comparators high in one conversion"
end
.endc
.end
