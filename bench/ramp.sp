culvane ramp: staircase through both decision thresholds

.include netlist/mdac_stage.spice
.include netlist/sampling_network.spice
.include bench/lib/next_stage_load.spice
.include bench/lib/stage_fixture.spice

vsupply supply 0 {vdd}
vbench vddb 0 {vdd}

* staircase through both thresholds, one level a conversion, applied early in p1
* conversions 0 and 1 settle the stage and are not judged
.param d0=0 d1=0.1 d2=-0.22 d3=-0.15 d4=-0.09 d5=-0.07 d6=-0.055 d7=-0.02 d8=0.02 d9=0.055 d10=0.07 d11=0.09 d12=0.15 d13=0.22
vinpoffset inpoffset 0 pwl(0n {d0/2}
+ 105n {d0/2} 105.1n {d1/2}
+ 205n {d1/2} 205.1n {d2/2}
+ 305n {d2/2} 305.1n {d3/2}
+ 405n {d3/2} 405.1n {d4/2}
+ 505n {d4/2} 505.1n {d5/2}
+ 605n {d5/2} 605.1n {d6/2}
+ 705n {d6/2} 705.1n {d7/2}
+ 805n {d7/2} 805.1n {d8/2}
+ 905n {d8/2} 905.1n {d9/2}
+ 1005n {d9/2} 1005.1n {d10/2}
+ 1105n {d10/2} 1105.1n {d11/2}
+ 1205n {d11/2} 1205.1n {d12/2}
+ 1305n {d12/2} 1305.1n {d13/2} )
vinnoffset innoffset 0 pwl(0n {-d0/2}
+ 105n {-d0/2} 105.1n {-d1/2}
+ 205n {-d1/2} 205.1n {-d2/2}
+ 305n {-d2/2} 305.1n {-d3/2}
+ 405n {-d3/2} 405.1n {-d4/2}
+ 505n {-d4/2} 505.1n {-d5/2}
+ 605n {-d5/2} 605.1n {-d6/2}
+ 705n {-d6/2} 705.1n {-d7/2}
+ 805n {-d7/2} 805.1n {-d8/2}
+ 905n {-d8/2} 905.1n {-d9/2}
+ 1005n {-d9/2} 1005.1n {-d10/2}
+ 1105n {-d10/2} 1105.1n {-d11/2}
+ 1205n {-d11/2} 1205.1n {-d12/2}
+ 1305n {-d12/2} 1305.1n {-d13/2} )

.control
set num_threads=1
save vdd vinp vinn voutp voutn vrefp vrefn dp dn p2e xstage.p1 xstage.p1a xstage.p2 xstage.p2a xstage.strobe
* Where gmin and source stepping fail, the operating point is that of the supplies
* switched on with the clock held low for 1 us. Its 2 ns step converges at fs, 1.08 V,
* -40 C, where 10 ns steps did not.
optran 1 1 1 2n 1u 0
tran 0.5n 1415n
let p1 = v(xstage.p1)
let p1a = v(xstage.p1a)
let p2 = v(xstage.p2)
let p2a = v(xstage.p2a)
let strobe = v(xstage.strobe)
write ramp.raw vdd vinp vinn voutp voutn vrefp vrefn dp dn p2e p1 p1a p2 p2a strobe
.endc
.end
