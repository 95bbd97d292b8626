.subckt sampling_network vinp vinn xp xn outp outn vcm vrefp vrefn selp selpb seln selnb selz selzb
+ p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss

xarray xp xn fp fn b1p b1n b2p b2n outp outn vss capacitor_array

* input switches, p1
* 0.2 kohm at ss_cold, tracking lag 0.15 ns
xinput1p vinp b1p p1 p1b vdd vss bootstrap_switch w=8u cb=0.2p
xinput2p vinp b2p p1 p1b vdd vss bootstrap_switch w=8u cb=0.2p
xinput1n vinn b1n p1 p1b vdd vss bootstrap_switch w=8u cb=0.2p
xinput2n vinn b2n p1 p1b vdd vss bootstrap_switch w=8u cb=0.2p

* summing node reset, p1a
* 0.28 kohm at ss_cold, level-shift refresh under 7 ns
xresetp vcm xp p1a p1ab vdd vss bootstrap_switch w=5u cb=0.125p
xresetn vcm xn p1a p1ab vdd vss bootstrap_switch w=5u cb=0.125p
* half of the reset switch
xdummyp xp p1ab xp vss sg13_lv_nmos w=2.5u l=0.13u ng=1
+ as=0.85e-12 ad=0.85e-12 ps=5.68e-6 pd=5.68e-6
xdummyn xn p1ab xn vss sg13_lv_nmos w=2.5u l=0.13u ng=1
+ as=0.85e-12 ad=0.85e-12 ps=5.68e-6 pd=5.68e-6

* feedback capacitor reset, p1
* 0.7 kohm at ss_cold, settles 2 pF in 1.4 ns
xclearp vcm outp p1 p1b vdd vss bootstrap_switch w=2u cb=0.05p
xclearn vcm outn p1 p1b vdd vss bootstrap_switch w=2u cb=0.05p

* cs1 top onto its summing node, p2a
* 0.35 kohm at ss_cold, cs1 branch pole above 600 MHz
xjoinp xp fp p2a p2ab vdd vss bootstrap_switch w=4u cb=0.1p
xjoinn xn fn p2a p2ab vdd vss bootstrap_switch w=4u cb=0.1p

* S1 (p1a) and S2 (p2), floating
* Each is two halves in series, each bootstrapped from its own plate, so the
* bootstrap charge and the channel charge land equally on both sides.
* 0.9 kohm in series at ss_cold, kept small for channel charge
xs1p fp s1 p1a p1ab vdd vss bootstrap_switch w=3u cb=75f
xs1n fn s1 p1a p1ab vdd vss bootstrap_switch w=3u cb=75f
xs2p b2p s2 p2 p2b vdd vss bootstrap_switch w=3u cb=75f
xs2n b2n s2 p2 p2b vdd vss bootstrap_switch w=3u cb=75f

* reference switches on the cs1 bottoms
* 0.4 kohm at ss_cold, 0.3 ns on 0.75 pF
xdacpp vrefp b1p selp selpb vdd vss bootstrap_switch w=4u cb=0.1p
xdacpn vrefn b1p seln selnb vdd vss bootstrap_switch w=4u cb=0.1p
xdacpz vcm b1p selz selzb vdd vss bootstrap_switch w=4u cb=0.1p
xdacnp vrefn b1n selp selpb vdd vss bootstrap_switch w=4u cb=0.1p
xdacnn vrefp b1n seln selnb vdd vss bootstrap_switch w=4u cb=0.1p
xdacnz vcm b1n selz selzb vdd vss bootstrap_switch w=4u cb=0.1p

* common-mode charge compensation, p2
* The switches that open onto floating plates leave electrons on the summing-node
* island, which lifts the output common mode by about 45 mV per volt of vdd. The
* rising p2 edge through 30 fF on each summing node takes most of that charge back.
* The summing node sits at vcm in sampling, so the charge does not follow the input
* common mode, and p2 falls only after p2e, when the next stage has taken the residue.
xcompp xp p2 cap_cmim w=4.47u l=4.47u
xcompn xn p2 cap_cmim w=4.47u l=4.47u

* route to the amplifier inputs
xwirep xp vss cparasitic c=20f
xwiren xn vss cparasitic c=20f

.ends sampling_network
