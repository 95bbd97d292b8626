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
tran 0.5n 2115n
let p1 = v(xstage.p1)
let p1a = v(xstage.p1a)
let p2 = v(xstage.p2)
let p2a = v(xstage.p2a)
let strobe = v(xstage.strobe)
write startup.raw vdd vinp vinn voutp voutn vrefp vrefn dp dn p2e p1 p1a p2 p2a strobe
.endc
.end
