booster loops and common-mode buffer loop

.include netlist/bootstrap_switch.spice
.include netlist/amplifier_core.spice
.include netlist/bias.spice
.include bench/lib/amp_network.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref vcm vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp vdd 0 bias

* amplify phase
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2a p2a 0 {vdd}
vp2ab p2ab 0 0

* side p built from its parts, with a probe in each booster output
xstackp xp outp ap bp cascodep gatep vbn vbp p1a p1ab vdd 0 cascode_inverter
xlowerp ap lowerdrive vbpb vbnb vnodea vcasn p1a p1ab p2a p2ab vdd 0 booster_lower
xupperp bp upperdrive vbpb vbnb vnodeb vcasp p1a p1ab p2a p2ab vdd 0 booster_upper
vlower lowerdrive cascodep dc 0 ac 0
ilower 0 lowerdrive dc 0 ac 0
vupper upperdrive gatep dc 0 ac 0
iupper 0 upperdrive dc 0 ac 0

* side n whole, and the closed main loop
xsiden xn outn vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp p1a p1ab p2a p2ab vdd 0 amplifier_half
xnetwork xp xn outp outn vcm vcm vcm amp_network

* Summing nodes, outputs and every capacitor held node get their dc level through 1e9 H,
* the held ones in series with the voltage that the refresh leaves on their capacitor.
lxp xp vcm 1e9
lxn xn vcm 1e9
loutp outp vcm 1e9
loutn outn vcm 1e9
vgnp xp hgnp 0
lgnp hgnp xstackp.gn 1e9
vgpp xp hgpp 0
lgpp hgpp xstackp.gp 1e9
vsap ap hsap 0
lsap hsap xlowerp.sense 1e9
vsbp bp hsbp 0
lsbp hsbp xupperp.sense 1e9
vgnn xn hgnn 0
lgnn hgnn xsiden.xstack.gn 1e9
vgpn xn hgpn 0
lgpn hgpn xsiden.xstack.gp 1e9
vsan xsiden.a hsan 0
lsan hsan xsiden.xlower.sense 1e9
vsbn xsiden.b hsbn 0
lsbn hsbn xsiden.xupper.sense 1e9

* a second common-mode buffer with its loop opened, loaded by the resets of both sides
xbuffer iref bufferdrive buffersense vdd 0 common_mode_buffer
vbuffer bufferdrive buffersense dc 0 ac 0
ibuffer 0 bufferdrive dc 0 ac 0
rresets bufferdrive resets 150
xresets resets 0 cap_cmim w=44.7u l=44.7u

.control
set num_threads=1
save lowerdrive upperdrive bufferdrive vlower#branch vupper#branch vbuffer#branch vcm vbn vbp vnodea vnodeb vbpb vbnb

* stored levels
op
let held_n = v(vcm) - v(vbn)
let held_p = v(vcm) - v(vbp)
let held_a = v(vnodea) - v(vbpb)
let held_b = v(vnodeb) - v(vbnb)
set held_n = "$&held_n"
set held_p = "$&held_p"
set held_a = "$&held_a"
set held_b = "$&held_b"
alter vgnp dc = $held_n
alter vgnn dc = $held_n
alter vgpp dc = $held_p
alter vgpn dc = $held_p
alter vsap dc = $held_a
alter vsan dc = $held_a
alter vsbp dc = $held_b
alter vsbn dc = $held_b

set lowest = 1000
foreach loop lower upper buffer

  * voltage injection
  alter v$loop acmag = 1
  alter i$loop acmag = 0
  ac dec 40 10k 10g
  let voltage_v = v({$loop}drive)
  let voltage_i = i(v$loop)
  set voltage_plot = $curplot

  * current injection
  alter v$loop acmag = 0
  alter i$loop acmag = 1
  ac dec 40 10k 10g
  let current_v = v({$loop}drive)
  let current_i = i(v$loop)
  alter i$loop acmag = 0

  let gain = -1/(1 - 1/(2*({$voltage_plot}.voltage_i*current_v - {$voltage_plot}.voltage_v*current_i) + {$voltage_plot}.voltage_v + current_i))
  let gain_mag = mag(gain)
  let gain_phase = 180/pi*cph(gain)
  meas ac crossover when gain_mag=1 fall=1
  meas ac phase_at find gain_phase at=crossover
  let margin = 180 + phase_at
  let crossover_mhz = crossover/1e6
  echo "{$loop}_margin_deg = $&margin"
  echo "{$loop}_crossover_mhz = $&crossover_mhz"
  if margin < $lowest
    set lowest = "$&margin"
  end
end

echo "phase_margin_deg = $lowest"
.endc

.end
