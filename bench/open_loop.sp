open-loop dc gain of both inverters across the output window

.include netlist/bootstrap_switch.spice
.include netlist/amplifier_core.spice
.include netlist/bias.spice

* supply and reference, the bias on its own source to read the currents apart
vsupply vdd 0 {vdd}
vsupplybias vddbias 0 {vdd}
iref vddbias iref 10u
xbias iref vcm vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp vddbias 0 bias

* amplify phase
xdut xp xn outp outn vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp p1a p1ab p2a p2ab vdd 0 amplifier_core
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2a p2a 0 {vdd}
vp2ab p2ab 0 0

* input referred to the buffered vcm
vinp xp drivep dc 0 ac 1
vinn xn driven dc 0 ac 1
rinp drivep vcm 100
rinn driven vcm 100

* output level and load
vlevel level 0 0.6
loutp outp level 1e9
loutn outn level 1e9
cloadp outp 0 1.4p
cloadn outn 0 1.4p

* Every capacitor-held node is held by a source in series with its capacitor, at the
* voltage that the refresh leaves on it. In amplify these nodes float for 50 ns, and
* leakage moves the 0.3 pF booster inputs by about 2.3 mV over the phase at ff, 1.08 V
* and 85 C (settle bench). An inductor at a 100 Hz test frequency would let the same
* leakage take the booster loop away and read that as lost gain. The source drops the
* divider of CB against the gate of m1 or m2, about 0.1 dB.
vgnp xp xdut.xsidep.xstack.gn 0
vgpp xp xdut.xsidep.xstack.gp 0
vsap xdut.xsidep.a xdut.xsidep.xlower.sense 0
vsbp xdut.xsidep.b xdut.xsidep.xupper.sense 0
vgnn xn xdut.xsiden.xstack.gn 0
vgpn xn xdut.xsiden.xstack.gp 0
vsan xdut.xsiden.a xdut.xsiden.xlower.sense 0
vsbn xdut.xsiden.b xdut.xsiden.xupper.sense 0

.control
set num_threads=1
save outp outn vcm vbn vbp vbnb vbpb vnodea vnodeb xdut.xsidep.a xdut.xsidep.b xdut.xsiden.a xdut.xsiden.b vsupply#branch vsupplybias#branch

* stored levels
op
let held_n = v(vcm) - v(vbn)
let held_p = v(vcm) - v(vbp)
let held_a = v(vnodea) - v(vbpb)
let held_b = v(vnodeb) - v(vbnb)
let centre = v(vcm)
set held_n = "$&held_n"
set held_p = "$&held_p"
set held_a = "$&held_a"
set held_b = "$&held_b"
set centre = "$&centre"
alter vgnp dc = $held_n
alter vgnn dc = $held_n
alter vgpp dc = $held_p
alter vgpn dc = $held_p
alter vsap dc = $held_a
alter vsan dc = $held_a
alter vsbp dc = $held_b
alter vsbn dc = $held_b

* incremental gain over the operating range, vcm +- 0.125 V plus the 30 mV allowed
* for the output common mode
set lowest = 1000
foreach offset -0.155 -0.1163 -0.0775 -0.0388 0 0.0388 0.0775 0.1163 0.155
  let target = $centre + $offset
  alter vlevel dc = target
  ac lin 1 100 100
  let gain_p = db(v(outp))
  let gain_n = db(v(outn))
  if gain_p < $lowest
    set lowest = "$&gain_p"
  end
  if gain_n < $lowest
    set lowest = "$&gain_n"
  end
  echo "level $offset gain_p $&gain_p gain_n $&gain_n"
end

* node levels and supply currents with the outputs at vcm
alter vlevel dc = $centre
op
let node_a = v(xdut.xsidep.a)
let node_b = v(xdut.xsidep.b)
let amplifier_ua = -1e6*i(vsupply)
let bias_ua = -1e6*i(vsupplybias)

if $lowest < 999
  echo "dc_gain_db = $lowest"
  echo "node_a_v = $&node_a"
  echo "node_b_v = $&node_b"
  echo "vcm_v = $centre"
  echo "amplifier_supply_ua = $&amplifier_ua"
  echo "bias_supply_ua = $&bias_ua"
else
  echo "no gain figure"
  quit 1
end
.endc

.end
