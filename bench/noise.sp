input-referred noise of the amplify phase with the sampled kT/C terms

.include netlist/bootstrap_switch.spice
.include netlist/amplifier_core.spice
.include netlist/bias.spice
.include bench/lib/amp_network.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref vcm vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp vdd 0 bias

* amplify phase
xdut xp xn outp outn vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp p1a p1ab p2a p2ab vdd 0 amplifier_core
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2a p2a 0 {vdd}
vp2ab p2ab 0 0
xnetwork xp xn outp outn vcm vcm vcm amp_network loadnoise=0

* Summing nodes and outputs get their dc level through 1e9 H, which is noiseless and
* open above 1 Hz. Every capacitor-held node is a source in series with its capacitor
* at the voltage that the refresh leaves on it. Over the 50 ns of amplify a held node
* keeps its charge, so the gate leakage noise that .noise would integrate on a floating
* node from 1 kHz up is not there. Its sampled kT/C is added below, through the transfer
* from each of these sources to the output.
lxp xp vcm 1e9
lxn xn vcm 1e9
loutp outp vcm 1e9
loutn outn vcm 1e9
vgnp xp xdut.xsidep.xstack.gn 0
vgpp xp xdut.xsidep.xstack.gp 0
vsap xdut.xsidep.a xdut.xsidep.xlower.sense 0
vsbp xdut.xsidep.b xdut.xsidep.xupper.sense 0
vgnn xn xdut.xsiden.xstack.gn 0
vgpn xn xdut.xsiden.xstack.gp 0
vsan xdut.xsiden.a xdut.xsiden.xlower.sense 0
vsbn xdut.xsiden.b xdut.xsiden.xupper.sense 0

* reference for the noise analysis, which only reads the output
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

* a second core with its outputs at ac ground, for the load of one summing node
xinput xtest xtestn outtest outtestn vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp p1a p1ab p2a p2ab vdd 0 amplifier_core
vxtest xtest vcm dc 0 ac 0
vxtestn xtestn vcm 0
vouttest outtest vcm 0
vouttestn outtestn vcm 0
vgnt xtest xinput.xsidep.xstack.gn 0
vgpt xtest xinput.xsidep.xstack.gp 0
vsat xinput.xsidep.a xinput.xsidep.xlower.sense 0
vsbt xinput.xsidep.b xinput.xsidep.xupper.sense 0
vgnu xtestn xinput.xsiden.xstack.gn 0
vgpu xtestn xinput.xsiden.xstack.gp 0
vsau xinput.xsiden.a xinput.xsiden.xlower.sense 0
vsbu xinput.xsiden.b xinput.xsiden.xupper.sense 0

* a second network with its summing nodes driven apart and all else at ac ground
xload xload xloadn outload outloadn vcm vcm vcm amp_network
vxload xload vcm dc 0 ac 0
vxloadn xloadn vcm dc 0 ac 0 180
voutload outload vcm 0
voutloadn outloadn vcm 0

* a bare array for the unit capacitors, cs1 from fp, cs2 and cf from xp
xunits unitx unitxn unitf unitfn unitb1 unitb1n unitb2 unitb2n unitout unitoutn 0 capacitor_array
vunitx unitx vcm dc 0 ac 0
vunitf unitf vcm dc 0 ac 0
vunitb1 unitb1 vcm 0
vunitb2 unitb2 vcm 0
vunitout unitout vcm 0
vunitxn unitxn vcm 0
vunitfn unitfn vcm 0
vunitb1n unitb1n vcm 0
vunitb2n unitb2n vcm 0
vunitoutn unitoutn vcm 0

* the level-shift and booster capacitors of amplifier_core, alone
xcbtest cbtest 0 cap_cmim w=73u l=73u
vcbtest cbtest 0 dc 0 ac 0
xcstest cstest 0 cap_cmim w=14.14u l=14.14u
vcstest cstest 0 dc 0 ac 0

.control
set num_threads=1
save all

* Stored levels, from a second operating point: in the first the gates sit at the
* summing-node level, the inverters draw far more than their bias current through the
* output inductors, and vcm moves.
foreach pass 1 2
  op
  let held_n = v(vcm) - v(vbn)
  let held_p = v(vcm) - v(vbp)
  let held_a = v(vnodea) - v(vbpb)
  let held_b = v(vnodeb) - v(vbnb)
  set held_n = "$&held_n"
  set held_p = "$&held_p"
  set held_a = "$&held_a"
  set held_b = "$&held_b"
  foreach side p n t u
    alter vgn$side dc = $held_n
    alter vgp$side dc = $held_p
    alter vsa$side dc = $held_a
    alter vsb$side dc = $held_b
  end
end

* Amplifier and amplify-phase switches, as held on the next-stage capacitors. The density
* is integrated here because onoise_total comes out orders too high over this span.
noise v(xnetwork.heldbp,xnetwork.heldbn) vreference dec 20 1k 10g
* the spectrum plot comes ahead of the integrated one
setplot previous
wrdata noise_density.txt onoise_spectrum
let density = onoise_spectrum^2
let points = length(frequency)
let output_total = 0
let index = 1
while index < points
  let output_total = output_total + 0.5*(density[index] + density[index-1])*(frequency[index] - frequency[index-1])
  let index = index + 1
end
set output_total = "$&output_total"

* capacitances at 10 MHz
alter vxtest acmag = 1
alter vxload acmag = 1
alter vxloadn acmag = 1
alter vunitx acmag = 1
alter vcbtest acmag = 1
alter vcstest acmag = 1
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let amplifier_input = mag(i(vxtest))/omega
let network = mag(i(vxload))/omega
let cs2 = mag(i(vunitb2))/omega
let cf = mag(i(vunitout))/omega
let cb = mag(i(vcbtest))/omega
let cs = mag(i(vcstest))/omega
set amplifier_input = "$&amplifier_input"
set network = "$&network"
set cs2 = "$&cs2"
set cf = "$&cf"
set cb = "$&cb"
set cs = "$&cs"
alter vunitx acmag = 0
alter vunitf acmag = 1
ac lin 1 10meg 10meg
let cs1 = mag(i(vunitb1))/(2*pi*10e6)
let parasitic = $network - (cs1 + $cs2 + $cf) + $amplifier_input
let unit = (cs1 + $cs2 + $cf)/3
let beta = $cf/(cs1 + $cs2 + $cf + parasitic)
let gain = (cs1 + $cs2)/$cf
set unit = "$&unit"
set parasitic = "$&parasitic"
set beta = "$&beta"
set gain = "$&gain"
alter vxtest acmag = 0
alter vxload acmag = 0
alter vxloadn acmag = 0
alter vunitf acmag = 0
alter vcbtest acmag = 0
alter vcstest acmag = 0

* transfer from each held node to the differential output at 1 MHz, squared and summed
set refresh_sum = 0
foreach source vgnp vgpp vgnn vgpn
  alter $source acmag = 1
  ac lin 1 1meg 1meg
  alter $source acmag = 0
  let sum = $refresh_sum + mag(v(xnetwork.heldbp) - v(xnetwork.heldbn))^2
  set refresh_sum = "$&sum"
end
set booster_sum = 0
foreach source vsap vsbp vsan vsbn
  alter $source acmag = 1
  ac lin 1 1meg 1meg
  alter $source acmag = 0
  let sum = $booster_sum + mag(v(xnetwork.heldbp) - v(xnetwork.heldbn))^2
  set booster_sum = "$&sum"
end

* every term in V^2 referred to the differential input
let kt = 1.380649e-23*($temp + 273.15)
let gain = $gain
let amplifier = $output_total/gain^2
let sampling = 1.5*kt/$unit
let summing = kt*$parasitic/(2*$unit^2)
let refresh = kt/$cb*$refresh_sum/gain^2
let booster = kt/$cs*$booster_sum/gain^2
let total = amplifier + sampling + summing + refresh + booster
let total_mv = 1000*sqrt(total)
let amplifier_uv = 1e6*sqrt(amplifier)
let amplifier_e9 = amplifier*1e9
let sampling_e9 = sampling*1e9
let summing_e9 = summing*1e9
let refresh_e9 = refresh*1e9
let booster_e9 = booster*1e9
let parasitic_ff = $parasitic*1e15
let unit_ff = $unit*1e15
let cb_pf = $cb*1e12

echo "amplifier_noise_uv = $&amplifier_uv"
echo "amplifier_e9_v2 = $&amplifier_e9"
echo "sampling_e9_v2 = $&sampling_e9"
echo "summing_e9_v2 = $&summing_e9"
echo "refresh_e9_v2 = $&refresh_e9"
echo "booster_e9_v2 = $&booster_e9"
echo "summing_parasitic_ff = $&parasitic_ff"
echo "unit_ff = $&unit_ff"
echo "level_shift_pf = $&cb_pf"
echo "feedback_factor = $beta"
echo "residue_gain = $&gain"
echo "input_noise_mv = $&total_mv"
.endc

.end
