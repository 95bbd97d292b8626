bootstrap switch tracking, on-resistance and gate stress

.include netlist/bootstrap_switch.spice

.param vcm={vdd/2}
.param wswitch=4u
.param cboot=0.1p
.param fin=4.84375e6
.param cunit=0.75p

vsupply vdd 0 {vdd}

* bench clock, 100 ps edges through a driver impedance
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 49.9n 100n)
vclockb clockb 0 pulse({vdd} 0 5n 100p 100p 49.9n 100n)
rclock clock on 200
rclockb clockb onb 200

* tracked sine into one unit
vsignal signal 0 sin({vcm} 0.125 {fin})
rsignal signal a 50
xswitch a b on onb vdd 0 bootstrap_switch w={wswitch} cb={cboot}
xload b 0 cap_cmim w={sqrt(cunit/1.5e-3)} l={sqrt(cunit/1.5e-3)}

* full-scale jump while off, so the switch closes across 0.25 V
vjump jump 0 pulse({vcm-0.125} {vcm+0.125} 80n 100p 100p 99.9n 200n)
rjump jump c 50
xstress c d on onb vdd 0 bootstrap_switch w={wswitch} cb={cboot}
xstressload d 0 cap_cmim w={sqrt(cunit/1.5e-3)} l={sqrt(cunit/1.5e-3)}

* on-resistance probes, 20 mV across switch and 2 kohm
vlevel1 level1 0 0.4
vlevel2 level2 0 0.6
vlevel3 level3 0 0.8
rlevel1 level1 a1 10
rlevel2 level2 a2 10
rlevel3 level3 a3 10
vtest1 test1 0 0.42
vtest2 test2 0 0.62
vtest3 test3 0 0.82
rtest1 test1 b1 2k
rtest2 test2 b2 2k
rtest3 test3 b3 2k
xprobe1 a1 b1 on onb vdd 0 bootstrap_switch w={wswitch} cb={cboot}
xprobe2 a2 b2 on onb vdd 0 bootstrap_switch w={wswitch} cb={cboot}
xprobe3 a3 b3 on onb vdd 0 bootstrap_switch w={wswitch} cb={cboot}

* one half of S1, with the charge drawn from its plate side counted
vplate plate 0 {vcm}
vcharge plate e 0
xhalf e f on onb vdd 0 bootstrap_switch w=3u cb=75f
xhalfload f 0 cap_cmim w={sqrt(cunit/1.5e-3)} l={sqrt(cunit/1.5e-3)}

.ic v(b)={vcm} v(d)={vcm} v(f)={vcm}

.control
set num_threads=1
save vdd on a b c d xswitch.gate xstress.gate a1 b1 test1 a2 b2 test2 a3 b3 test3
save xprobe2.gate vcharge#branch
tran 10p 805n 0 20p
linearize
let supply = v(vdd)[0]
let step = 10e-12

* on-resistance at the end of the last on phase
let index = 75400
let ron04 = (v(b1)[index] - v(a1)[index]) * 2000 / (v(test1)[index] - v(b1)[index])
let ron06 = (v(b2)[index] - v(a2)[index]) * 2000 / (v(test2)[index] - v(b2)[index])
let ron08 = (v(b3)[index] - v(a3)[index]) * 2000 / (v(test3)[index] - v(b3)[index])

* gate stress of both main devices
let vgs = vecmax(abs(v(xswitch.gate) - v(a)))
let vgd = vecmax(abs(v(xswitch.gate) - v(b)))
let vgsjump = vecmax(abs(v(xstress.gate) - v(c)))
let vgdjump = vecmax(abs(v(xstress.gate) - v(d)))
let vgs_ratio = max(vgs, vgsjump) / supply
let vgd_ratio = max(vgd, vgdjump) / supply

* held minus tracked input at each opening edge, read 5 ns later
let worst = 0
let lowest = 1
let highest = -1
let cycle = 1
while cycle <= 7
  let edge = floor((55.05e-9 + cycle * 100e-9) / step + 0.5)
  let error = v(b)[edge + 500] - v(a)[edge]
  let worst = max(worst, abs(error))
  let lowest = min(lowest, error)
  let highest = max(highest, error)
  let cycle = cycle + 1
end
let held_error_mv = 1000 * worst
let held_spread_mv = 1000 * (highest - lowest)

* gate rise and fall of a probe in the last on phase
let settled = v(xprobe2.gate)[75400]
let index = 70000
while v(on)[index] < supply/2 & index < 75400
  let index = index + 1
end
let start = index
while v(xprobe2.gate)[index] < 0.9 * settled & index < 75400
  let index = index + 1
end
let rise_ns = (index - start) * step * 1e9
let index = 75400
while v(on)[index] > supply/2 & index < 80000
  let index = index + 1
end
let start = index
while v(xprobe2.gate)[index] > 0.1 * settled & index < 80000
  let index = index + 1
end
let fall_ns = (index - start) * step * 1e9

* charge drawn from the plate side of the S1 half, 0.5 ns before to 8 ns after it opens
let drawn = integ(i(vcharge))
let open_charge_fc = 1e15 * abs(drawn[start + 800] - drawn[start - 50])

echo "ron_0v4_ohm = $&ron04"
echo "ron_0v6_ohm = $&ron06"
echo "ron_0v8_ohm = $&ron08"
echo "vgs_max_ratio = $&vgs_ratio"
echo "vgd_max_ratio = $&vgd_ratio"
echo "held_error_mv = $&held_error_mv"
echo "held_spread_mv = $&held_spread_mv"
echo "gate_rise_ns = $&rise_ns"
echo "gate_fall_ns = $&fall_ns"
echo "open_charge_fc = $&open_charge_fc"
quit
.endc

.end
