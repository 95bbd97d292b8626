.subckt mdac_stage vinp vinn voutp voutn vrefp vrefn vcm clk iref dp dn p2e vdd vss

xclock clk p1 p1b p1a p1ab p2 p2b p2a p2ab p2e p2eb strobe vdd vss clock_generator

xdecide vinp vinn vrefp vrefn p1 p1b p1a p1ab p2 p2b p2a p2ab strobe dp dn
+ selp selpb seln selnb selz selzb vdd vss sub_adc

xsample vinp vinn xp xn voutp voutn vcm vrefp vrefn selp selpb seln selnb selz selzb
+ p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss sampling_network

xamplify xp xn voutp voutn vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp
+ p1a p1ab p2a p2ab vdd vss amplifier_core

xbias iref vcm vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp vdd vss bias

* phase routes across the stage
xwp1 p1 vss cparasitic c=40f
xwp1b p1b vss cparasitic c=40f
xwp1a p1a vss cparasitic c=40f
xwp1ab p1ab vss cparasitic c=40f
xwp2 p2 vss cparasitic c=40f
xwp2b p2b vss cparasitic c=40f
xwp2a p2a vss cparasitic c=40f
xwp2ab p2ab vss cparasitic c=40f
xwstrobe strobe vss cparasitic c=20f

* signal and reference routes
xwvinp vinp vss cparasitic c=30f
xwvinn vinn vss cparasitic c=30f
xwvrefp vrefp vss cparasitic c=30f
xwvrefn vrefn vss cparasitic c=30f
xwvcm vcm vss cparasitic c=60f
xwvoutp voutp vss cparasitic c=30f
xwvoutn voutn vss cparasitic c=30f

.ends mdac_stage
