culvane steps: eight conversions across the three decision regions

.include netlist/mdac_stage.spice
.include netlist/sampling_network.spice
.include bench/lib/next_stage_load.spice
.include bench/lib/stage_fixture.spice

vsupply supply 0 {vdd}
vbench vddb 0 {vdd}

* input, one differential level a conversion, applied early in p1
* conversions 0 and 1 settle the stage and are not judged
.param d0=0 d1=0.1 d2=0.245 d3=-0.075 d4=0.05 d5=-0.245 d6=0.075 d7=-0.05 d8=0 d9=0.245
vinpoffset inpoffset 0 pwl(0n {d0/2}
+ 105n {d0/2} 105.1n {d1/2}
+ 205n {d1/2} 205.1n {d2/2}
+ 305n {d2/2} 305.1n {d3/2}
+ 405n {d3/2} 405.1n {d4/2}
+ 505n {d4/2} 505.1n {d5/2}
+ 605n {d5/2} 605.1n {d6/2}
+ 705n {d6/2} 705.1n {d7/2}
+ 805n {d7/2} 805.1n {d8/2}
+ 905n {d8/2} 905.1n {d9/2} )
vinnoffset innoffset 0 pwl(0n {-d0/2}
+ 105n {-d0/2} 105.1n {-d1/2}
+ 205n {-d1/2} 205.1n {-d2/2}
+ 305n {-d2/2} 305.1n {-d3/2}
+ 405n {-d3/2} 405.1n {-d4/2}
+ 505n {-d4/2} 505.1n {-d5/2}
+ 605n {-d5/2} 605.1n {-d6/2}
+ 705n {-d6/2} 705.1n {-d7/2}
+ 805n {-d7/2} 805.1n {-d8/2}
+ 905n {-d8/2} 905.1n {-d9/2} )

.control
set num_threads=1
save vdd vinp vinn voutp voutn vrefp vrefn dp dn p2e xstage.p1 xstage.p1a xstage.p2 xstage.p2a xstage.strobe
* gates and terminals of the bootstrapped switches
save vcm xstage.xsample.xinput1p.gate xstage.xsample.b1p xstage.xsample.xinput2p.gate
save xstage.xsample.b2p xstage.xsample.xinput1n.gate xstage.xsample.b1n xstage.xsample.xinput2n.gate
save xstage.xsample.b2n xstage.xsample.xresetp.gate xstage.xp xstage.xsample.xresetn.gate
save xstage.xn xstage.xsample.xclearp.gate xstage.xsample.xclearn.gate xstage.xsample.xjoinp.gate
save xstage.xsample.fp xstage.xsample.xjoinn.gate xstage.xsample.fn xstage.xsample.xs1p.gate
save xstage.xsample.s1 xstage.xsample.xs1n.gate xstage.xsample.xs2p.gate xstage.xsample.s2
save xstage.xsample.xs2n.gate xstage.xsample.xdacpp.gate xstage.xsample.xdacpn.gate xstage.xsample.xdacpz.gate
save xstage.xsample.xdacnp.gate xstage.xsample.xdacnn.gate xstage.xsample.xdacnz.gate xstage.xamplify.xsidep.xstack.xrn.gate
save xstage.vbn xstage.xamplify.xsidep.xstack.gn xstage.xamplify.xsidep.xstack.xrp.gate xstage.vbp
save xstage.xamplify.xsidep.xstack.gp xstage.xamplify.xsidep.xlower.xrs.gate xstage.vbpb xstage.xamplify.xsidep.xlower.sense
save xstage.xamplify.xsidep.xlower.xpark.gate xstage.vcasn xstage.xamplify.xsidep.cn xstage.xamplify.xsiden.xstack.xrn.gate
save xstage.xamplify.xsiden.xstack.gn xstage.xamplify.xsiden.xstack.xrp.gate xstage.xamplify.xsiden.xstack.gp xstage.xamplify.xsiden.xlower.xrs.gate
save xstage.xamplify.xsiden.xlower.sense xstage.xamplify.xsiden.xlower.xpark.gate xstage.xamplify.xsiden.cn
* where gmin and source stepping fail (ss_cold), the operating point comes from a 1 us transient
optran 1 1 1 10n 1u 0
tran 0.5n 1015n
let p1 = v(xstage.p1)
let p1a = v(xstage.p1a)
let p2 = v(xstage.p2)
let p2a = v(xstage.p2a)
let strobe = v(xstage.strobe)
* gate stress of every bootstrapped switch device, as the larger of |vgs| and |vgd|
let stress = 0
let s = vecmax(abs(v(xstage.xsample.xinput1p.gate)-v(vinp)) + abs(v(xstage.xsample.xinput1p.gate)-v(xstage.xsample.b1p)) + abs(abs(v(xstage.xsample.xinput1p.gate)-v(vinp)) - abs(v(xstage.xsample.xinput1p.gate)-v(xstage.xsample.b1p))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xinput2p.gate)-v(vinp)) + abs(v(xstage.xsample.xinput2p.gate)-v(xstage.xsample.b2p)) + abs(abs(v(xstage.xsample.xinput2p.gate)-v(vinp)) - abs(v(xstage.xsample.xinput2p.gate)-v(xstage.xsample.b2p))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xinput1n.gate)-v(vinn)) + abs(v(xstage.xsample.xinput1n.gate)-v(xstage.xsample.b1n)) + abs(abs(v(xstage.xsample.xinput1n.gate)-v(vinn)) - abs(v(xstage.xsample.xinput1n.gate)-v(xstage.xsample.b1n))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xinput2n.gate)-v(vinn)) + abs(v(xstage.xsample.xinput2n.gate)-v(xstage.xsample.b2n)) + abs(abs(v(xstage.xsample.xinput2n.gate)-v(vinn)) - abs(v(xstage.xsample.xinput2n.gate)-v(xstage.xsample.b2n))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xresetp.gate)-v(vcm)) + abs(v(xstage.xsample.xresetp.gate)-v(xstage.xp)) + abs(abs(v(xstage.xsample.xresetp.gate)-v(vcm)) - abs(v(xstage.xsample.xresetp.gate)-v(xstage.xp))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xresetn.gate)-v(vcm)) + abs(v(xstage.xsample.xresetn.gate)-v(xstage.xn)) + abs(abs(v(xstage.xsample.xresetn.gate)-v(vcm)) - abs(v(xstage.xsample.xresetn.gate)-v(xstage.xn))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xclearp.gate)-v(vcm)) + abs(v(xstage.xsample.xclearp.gate)-v(voutp)) + abs(abs(v(xstage.xsample.xclearp.gate)-v(vcm)) - abs(v(xstage.xsample.xclearp.gate)-v(voutp))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xclearn.gate)-v(vcm)) + abs(v(xstage.xsample.xclearn.gate)-v(voutn)) + abs(abs(v(xstage.xsample.xclearn.gate)-v(vcm)) - abs(v(xstage.xsample.xclearn.gate)-v(voutn))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xjoinp.gate)-v(xstage.xp)) + abs(v(xstage.xsample.xjoinp.gate)-v(xstage.xsample.fp)) + abs(abs(v(xstage.xsample.xjoinp.gate)-v(xstage.xp)) - abs(v(xstage.xsample.xjoinp.gate)-v(xstage.xsample.fp))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xjoinn.gate)-v(xstage.xn)) + abs(v(xstage.xsample.xjoinn.gate)-v(xstage.xsample.fn)) + abs(abs(v(xstage.xsample.xjoinn.gate)-v(xstage.xn)) - abs(v(xstage.xsample.xjoinn.gate)-v(xstage.xsample.fn))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xs1p.gate)-v(xstage.xsample.fp)) + abs(v(xstage.xsample.xs1p.gate)-v(xstage.xsample.s1)) + abs(abs(v(xstage.xsample.xs1p.gate)-v(xstage.xsample.fp)) - abs(v(xstage.xsample.xs1p.gate)-v(xstage.xsample.s1))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xs1n.gate)-v(xstage.xsample.fn)) + abs(v(xstage.xsample.xs1n.gate)-v(xstage.xsample.s1)) + abs(abs(v(xstage.xsample.xs1n.gate)-v(xstage.xsample.fn)) - abs(v(xstage.xsample.xs1n.gate)-v(xstage.xsample.s1))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xs2p.gate)-v(xstage.xsample.b2p)) + abs(v(xstage.xsample.xs2p.gate)-v(xstage.xsample.s2)) + abs(abs(v(xstage.xsample.xs2p.gate)-v(xstage.xsample.b2p)) - abs(v(xstage.xsample.xs2p.gate)-v(xstage.xsample.s2))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xs2n.gate)-v(xstage.xsample.b2n)) + abs(v(xstage.xsample.xs2n.gate)-v(xstage.xsample.s2)) + abs(abs(v(xstage.xsample.xs2n.gate)-v(xstage.xsample.b2n)) - abs(v(xstage.xsample.xs2n.gate)-v(xstage.xsample.s2))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xdacpp.gate)-v(vrefp)) + abs(v(xstage.xsample.xdacpp.gate)-v(xstage.xsample.b1p)) + abs(abs(v(xstage.xsample.xdacpp.gate)-v(vrefp)) - abs(v(xstage.xsample.xdacpp.gate)-v(xstage.xsample.b1p))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xdacpn.gate)-v(vrefn)) + abs(v(xstage.xsample.xdacpn.gate)-v(xstage.xsample.b1p)) + abs(abs(v(xstage.xsample.xdacpn.gate)-v(vrefn)) - abs(v(xstage.xsample.xdacpn.gate)-v(xstage.xsample.b1p))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xdacpz.gate)-v(vcm)) + abs(v(xstage.xsample.xdacpz.gate)-v(xstage.xsample.b1p)) + abs(abs(v(xstage.xsample.xdacpz.gate)-v(vcm)) - abs(v(xstage.xsample.xdacpz.gate)-v(xstage.xsample.b1p))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xdacnp.gate)-v(vrefn)) + abs(v(xstage.xsample.xdacnp.gate)-v(xstage.xsample.b1n)) + abs(abs(v(xstage.xsample.xdacnp.gate)-v(vrefn)) - abs(v(xstage.xsample.xdacnp.gate)-v(xstage.xsample.b1n))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xdacnn.gate)-v(vrefp)) + abs(v(xstage.xsample.xdacnn.gate)-v(xstage.xsample.b1n)) + abs(abs(v(xstage.xsample.xdacnn.gate)-v(vrefp)) - abs(v(xstage.xsample.xdacnn.gate)-v(xstage.xsample.b1n))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xsample.xdacnz.gate)-v(vcm)) + abs(v(xstage.xsample.xdacnz.gate)-v(xstage.xsample.b1n)) + abs(abs(v(xstage.xsample.xdacnz.gate)-v(vcm)) - abs(v(xstage.xsample.xdacnz.gate)-v(xstage.xsample.b1n))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xamplify.xsidep.xstack.xrn.gate)-v(xstage.vbn)) + abs(v(xstage.xamplify.xsidep.xstack.xrn.gate)-v(xstage.xamplify.xsidep.xstack.gn)) + abs(abs(v(xstage.xamplify.xsidep.xstack.xrn.gate)-v(xstage.vbn)) - abs(v(xstage.xamplify.xsidep.xstack.xrn.gate)-v(xstage.xamplify.xsidep.xstack.gn))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xamplify.xsidep.xstack.xrp.gate)-v(xstage.vbp)) + abs(v(xstage.xamplify.xsidep.xstack.xrp.gate)-v(xstage.xamplify.xsidep.xstack.gp)) + abs(abs(v(xstage.xamplify.xsidep.xstack.xrp.gate)-v(xstage.vbp)) - abs(v(xstage.xamplify.xsidep.xstack.xrp.gate)-v(xstage.xamplify.xsidep.xstack.gp))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xamplify.xsidep.xlower.xrs.gate)-v(xstage.vbpb)) + abs(v(xstage.xamplify.xsidep.xlower.xrs.gate)-v(xstage.xamplify.xsidep.xlower.sense)) + abs(abs(v(xstage.xamplify.xsidep.xlower.xrs.gate)-v(xstage.vbpb)) - abs(v(xstage.xamplify.xsidep.xlower.xrs.gate)-v(xstage.xamplify.xsidep.xlower.sense))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xamplify.xsidep.xlower.xpark.gate)-v(xstage.vcasn)) + abs(v(xstage.xamplify.xsidep.xlower.xpark.gate)-v(xstage.xamplify.xsidep.cn)) + abs(abs(v(xstage.xamplify.xsidep.xlower.xpark.gate)-v(xstage.vcasn)) - abs(v(xstage.xamplify.xsidep.xlower.xpark.gate)-v(xstage.xamplify.xsidep.cn))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xamplify.xsiden.xstack.xrn.gate)-v(xstage.vbn)) + abs(v(xstage.xamplify.xsiden.xstack.xrn.gate)-v(xstage.xamplify.xsiden.xstack.gn)) + abs(abs(v(xstage.xamplify.xsiden.xstack.xrn.gate)-v(xstage.vbn)) - abs(v(xstage.xamplify.xsiden.xstack.xrn.gate)-v(xstage.xamplify.xsiden.xstack.gn))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xamplify.xsiden.xstack.xrp.gate)-v(xstage.vbp)) + abs(v(xstage.xamplify.xsiden.xstack.xrp.gate)-v(xstage.xamplify.xsiden.xstack.gp)) + abs(abs(v(xstage.xamplify.xsiden.xstack.xrp.gate)-v(xstage.vbp)) - abs(v(xstage.xamplify.xsiden.xstack.xrp.gate)-v(xstage.xamplify.xsiden.xstack.gp))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xamplify.xsiden.xlower.xrs.gate)-v(xstage.vbpb)) + abs(v(xstage.xamplify.xsiden.xlower.xrs.gate)-v(xstage.xamplify.xsiden.xlower.sense)) + abs(abs(v(xstage.xamplify.xsiden.xlower.xrs.gate)-v(xstage.vbpb)) - abs(v(xstage.xamplify.xsiden.xlower.xrs.gate)-v(xstage.xamplify.xsiden.xlower.sense))))/2
let stress = (stress + s + abs(stress - s))/2
let s = vecmax(abs(v(xstage.xamplify.xsiden.xlower.xpark.gate)-v(xstage.vcasn)) + abs(v(xstage.xamplify.xsiden.xlower.xpark.gate)-v(xstage.xamplify.xsiden.cn)) + abs(abs(v(xstage.xamplify.xsiden.xlower.xpark.gate)-v(xstage.vcasn)) - abs(v(xstage.xamplify.xsiden.xlower.xpark.gate)-v(xstage.xamplify.xsiden.cn))))/2
let stress = (stress + s + abs(stress - s))/2
let ratio = stress/vecmax(v(vdd))
echo "switch_stress_ratio = $&ratio"

write steps.raw vdd vinp vinn voutp voutn vrefp vrefn dp dn p2e p1 p1a p2 p2a strobe
.endc
.end
