culvane startup: conversions after a 1 us supply ramp from 0 V

.include netlist/mdac_stage.spice
.include netlist/sampling_network.spice
.include bench/lib/next_stage_load.spice
.include bench/lib/stage_fixture.spice

vsupply supply 0 pwl(0 0 1u {vdd})
vbench vddb 0 pwl(0 0 1u {vdd})

* input alternates between +0.15 V and -0.1 V differential, one level a conversion
vinpoffset inpoffset 0 pulse(-0.05 0.075 5n 100p 100p 99.9n 200n)
vinnoffset innoffset 0 pulse(0.05 -0.075 5n 100p 100p 99.9n 200n)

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
tran 0.5n 2115n
let p1 = v(xstage.p1)
let p1a = v(xstage.p1a)
let p2 = v(xstage.p2)
let p2a = v(xstage.p2a)
let strobe = v(xstage.strobe)
write startup.raw
.endc
.end
