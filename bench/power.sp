culvane power: whole stage over whole cycles

.include netlist/mdac_stage.spice
.include netlist/sampling_network.spice
.include bench/lib/next_stage_load.spice
.include bench/lib/stage_fixture.spice

vsupply supply 0 {vdd}
vbench vddb 0 {vdd}

* typical activity, all three decisions
* conversions 0 and 1 settle the stage and are not averaged
.param d0=0 d1=0.1 d2=0.2 d3=-0.2 d4=0.05
vinpoffset inpoffset 0 pwl(0n {d0/2}
+ 105n {d0/2} 105.1n {d1/2}
+ 205n {d1/2} 205.1n {d2/2}
+ 305n {d2/2} 305.1n {d3/2}
+ 405n {d3/2} 405.1n {d4/2} )
vinnoffset innoffset 0 pwl(0n {-d0/2}
+ 105n {-d0/2} 105.1n {-d1/2}
+ 205n {-d1/2} 205.1n {-d2/2}
+ 305n {-d2/2} 305.1n {-d3/2}
+ 405n {-d3/2} 405.1n {-d4/2} )

.control
set num_threads=1
save vdd vinp vinn voutp voutn vrefp vrefn dp dn p2e xstage.p1 xstage.p1a xstage.p2 xstage.p2a xstage.strobe vsupply#branch
* Where gmin and source stepping fail, the operating point is that of the supplies
* switched on with the clock held low for 1 us. Its 2 ns step converges at fs, 1.08 V,
* -40 C, where 10 ns steps did not.
optran 1 1 1 2n 1u 0
tran 0.5n 515n
let p1 = v(xstage.p1)
let p1a = v(xstage.p1a)
let p2 = v(xstage.p2)
let p2a = v(xstage.p2a)
let strobe = v(xstage.strobe)
let idd = -i(vsupply)
write power.raw vdd vinp vinn voutp voutn vrefp vrefn dp dn p2e p1 p1a p2 p2a strobe idd
.endc
.end
