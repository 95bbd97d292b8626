amplify-phase loop gain of the amplifier core, differential and common mode

.include netlist/bootstrap_switch.spice
.include netlist/amplifier_core.spice
.include netlist/bias.spice
.include bench/lib/amp_network.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref vcm vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp vdd 0 bias

* amplify phase
xdut xp xn drivep driven vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp p1a p1ab p2a p2ab vdd 0 amplifier_core
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2a p2a 0 {vdd}
vp2ab p2ab 0 0
xnetwork xp xn outp outn vcm vcm vcm amp_network

* tian probes at both outputs
vprobep drivep outp dc 0 ac 0
vproben driven outn dc 0 ac 0
iprobep 0 drivep dc 0 ac 0
iproben 0 driven dc 0 ac 0

* Summing nodes, outputs and every capacitor held node get their dc level through 1e9 H,
* the held ones in series with the voltage that the refresh leaves on their capacitor, so
* the loop is untouched above 1 Hz.
lxp xp vcm 1e9
lxn xn vcm 1e9
loutp outp vcm 1e9
loutn outn vcm 1e9
vgnp xp hgnp 0
lgnp hgnp xdut.xsidep.xstack.gn 1e9
vgpp xp hgpp 0
lgpp hgpp xdut.xsidep.xstack.gp 1e9
vsap xdut.xsidep.a hsap 0
lsap hsap xdut.xsidep.xlower.sense 1e9
vsbp xdut.xsidep.b hsbp 0
lsbp hsbp xdut.xsidep.xupper.sense 1e9
vgnn xn hgnn 0
lgnn hgnn xdut.xsiden.xstack.gn 1e9
vgpn xn hgpn 0
lgpn hgpn xdut.xsiden.xstack.gp 1e9
vsan xdut.xsiden.a hsan 0
lsan hsan xdut.xsiden.xlower.sense 1e9
vsbn xdut.xsiden.b hsbn 0
lsbn hsbn xdut.xsiden.xupper.sense 1e9

.control
set num_threads=1
save drivep vprobep#branch vcm vbn vbp vnodea vnodeb vbpb vbnb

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
foreach mode 180 0

  * voltage injection
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter vproben acphase = $mode
  alter iprobep acmag = 0
  alter iproben acmag = 0
  ac dec 40 100k 10g
  let voltage_v = v(drivep)
  let voltage_i = i(vprobep)
  set voltage_plot = $curplot

  * current injection
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = 1
  alter iproben acphase = $mode
  ac dec 40 100k 10g
  let current_v = v(drivep)
  let current_i = i(vprobep)

  let loop = -1/(1 - 1/(2*({$voltage_plot}.voltage_i*current_v - {$voltage_plot}.voltage_v*current_i) + {$voltage_plot}.voltage_v + current_i))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_at find loop_phase at=crossover
  let margin = 180 + phase_at
  let dc_loop = db(loop_mag[0])
  let crossover_mhz = crossover/1e6
  if $mode = 180
    wrdata loop_differential.txt loop_mag loop_phase
    echo "differential_margin_deg = $&margin"
    echo "differential_crossover_mhz = $&crossover_mhz"
    echo "differential_loop_100khz_db = $&dc_loop"
  else
    wrdata loop_common.txt loop_mag loop_phase
    echo "common_margin_deg = $&margin"
    echo "common_crossover_mhz = $&crossover_mhz"
    echo "common_loop_100khz_db = $&dc_loop"
  end
  if margin < $lowest
    set lowest = "$&margin"
  end
end

echo "phase_margin_deg = $lowest"
.endc

.end
