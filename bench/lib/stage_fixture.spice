* the floating cs1 plates have no dc path, so the operating point needs a shunt on every node
.option rshunt=1e12

rsupply supply vdd 0.1

* inputs and references follow the stage's vcm, as the converter's drivers do
einp inpsource inpoffset vcm 0 1
rinp inpsource vinp 50
einn innsource innoffset vcm 0 1
rinn innsource vinn 50
erefp refpsource refpoffset vcm 0 1
vrefpoffset refpoffset 0 0.125
rrefp refpsource vrefp 10
erefn refnsource refnoffset vcm 0 1
vrefnoffset refnoffset 0 -0.125
rrefn refnsource vrefn 10

* clock, 10 MHz with 100 ps edges, swinging with the bench supply
vclockunit clockunit 0 pulse(0 1 50n 100p 100p 49.9n 100n)
bclock clocksource 0 v=v(vddb)*v(clockunit)
rclock clocksource clk 50

ibias vddb iref 10u

xstage vinp vinn voutp voutn vrefp vrefn vcm clk iref dp dn p2e vdd 0 mdac_stage

* decision outputs into the back end
xdpload dpout dp vddb 0 sg13g2_buf_1
xdnload dnout dn vddb 0 sg13g2_buf_1

* next stage: bottoms track the outputs from 51 ns to 103 ns of each period, top plates open on p2e
vtrackunit trackunit 0 pulse(0 1 51n 100p 100p 51.9n 100n)
btrack tracksource 0 v=v(vddb)*v(trackunit)
rtrack tracksource track 50
btrackb trackbsource 0 v=v(vddb)*(1-v(trackunit))
rtrackb trackbsource trackb 50
xnextp2eb p2eb p2e vddb 0 sg13g2_inv_2
xnext voutp voutn vcm track trackb p2e p2eb vddb 0 next_stage_load
