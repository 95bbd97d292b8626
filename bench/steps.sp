culvane steps: eight conversions across the three decision regions

.include netlist/mdac_stage.spice
.include netlist/sampling_network.spice
.include bench/lib/next_stage_load.spice
.include bench/lib/stage_fixture.spice

vsupply supply 0 {vdd}
vbench vddb 0 {vdd}

* input, one differential level a conversion, applied early in p1
* conversions 0 and 1 settle the stage and are not judged
.param conversions=10
.csparam stop={conversions*100n+15n}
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
* terminals, phases and inner nodes of the bootstrapped switches
save vcm xstage.xp xstage.xn xstage.vbn xstage.vbp xstage.vbpb xstage.vcasn
save xstage.p1b xstage.p1ab xstage.p2b xstage.p2ab
save xstage.selp xstage.selpb xstage.seln xstage.selnb xstage.selz xstage.selzb
save xstage.xsample.b1p xstage.xsample.b2p xstage.xsample.b1n xstage.xsample.b2n
save xstage.xsample.fp xstage.xsample.fn xstage.xsample.s1 xstage.xsample.s2
* the drawn core is simulated flat, with the extracted netlist's names inside it
foreach side xsidep xsiden
  save xstage.xamplify.{$side}_xstack_gn xstage.xamplify.{$side}_xstack_gp
  save xstage.xamplify.{$side}_xlower_sense xstage.xamplify.{$side}_cn
end
foreach switch xinput1p xinput2p xinput1n xinput2n xresetp xresetn xclearp xclearn xjoinp xjoinn xs1p xs1n xs2p xs2n xdacpp xdacpn xdacpz xdacnp xdacnn xdacnz
  foreach node gate top bottom guard stack
    save xstage.xsample.{$switch}.{$node}
  end
end
foreach switch xsidep_xstack_xrn xsidep_xstack_xrp xsidep_xlower_xrs xsidep_xlower_xpark xsiden_xstack_xrn xsiden_xstack_xrp xsiden_xlower_xrs xsiden_xlower_xpark
  foreach node gate top bottom guard stack
    save xstage.xamplify.{$switch}_{$node}
  end
end
* Where gmin and source stepping fail, the operating point is that of the supplies
* switched on with the clock held low for 1 us. Its 2 ns step converges at fs, 1.08 V,
* -40 C, where 10 ns steps did not.
optran 1 1 1 2n 1u 0
tran 0.5n $&stop
let p1 = v(xstage.p1)
let p1a = v(xstage.p1a)
let p2 = v(xstage.p2)
let p2a = v(xstage.p2a)
let strobe = v(xstage.strobe)
write steps.raw
.endc
.end
