model deck case
.include netlist/amplifier_core.spice
.include netlist/bias.spice
.include netlist/mdac_stage.spice

xbias iref vcm vdd 0 bias
xdut xp xn outp outn vdd 0 amplifier_core
xinput xtest xtestn outtest outtestn vdd 0 amplifier_core
vsap xdut.xsidep.a xdut.xsidep.xlower.sense 0
vgnt xtest xinput.xsidep.xstack.gn 0

.control
save xstage.xamplify.xsidep_cn xbias.vref.node
.endc
.end
