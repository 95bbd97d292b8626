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
xnetwork xp xn outp outn vcm amp_network loadnoise=0

* Summing nodes, outputs and every capacitor held node get their dc level through 1e9 H,
* the held ones in series with the voltage that the refresh leaves on their capacitor.
* Inductors are noiseless, so they add nothing above 1 Hz.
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

* reference for the noise analysis, which only reads the output
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

* a third half with its output held at ac ground, to read the summing-node load of the amplifier
xinput xtest outtest vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp p1a p1ab p2a p2ab vdd 0 amplifier_half
vxtest xtest vcm dc 0 ac 0
louttest outtest vcm 1e9
xouttest outtest 0 cap_cmim w=115.5u l=115.5u
vgnt xtest hgnt 0
lgnt hgnt xinput.xstack.gn 1e9
vgpt xtest hgpt 0
lgpt hgpt xinput.xstack.gp 1e9
vsat xinput.a hsat 0
lsat hsat xinput.xlower.sense 1e9
vsbt xinput.b hsbt 0
lsbt hsbt xinput.xupper.sense 1e9

.control
set num_threads=1
save all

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
alter vgnt dc = $held_n
alter vgpp dc = $held_p
alter vgpn dc = $held_p
alter vgpt dc = $held_p
alter vsap dc = $held_a
alter vsan dc = $held_a
alter vsat dc = $held_a
alter vsbp dc = $held_b
alter vsbn dc = $held_b
alter vsbt dc = $held_b

* Amplifier and amplify-phase switches, as held on the next-stage capacitors and referred
* to the input by the residue gain of 2. The density is integrated here because
* onoise_total comes out orders too high over this span.
noise v(xnetwork.heldbp,xnetwork.heldbn) vreference dec 20 1k 10g
setplot noise1
let density = onoise_spectrum^2
let points = length(frequency)
let output_total = 0
let index = 1
while index < points
  let output_total = output_total + 0.5*(density[index] + density[index-1])*(frequency[index] - frequency[index-1])
  let index = index + 1
end
let amplifier = output_total/4
set amplifier = "$&amplifier"

* summing-node load of one inverter at 10 MHz, plus the 0.1 pF of switches and wiring
alter vxtest acmag = 1
ac lin 1 10meg 10meg
let amplifier_input = mag(i(vxtest))/(2*pi*10e6)
let parasitic = amplifier_input + 100e-15

* sampled terms, in V^2 referred to the differential input
let kt = 1.380649e-23*($temp + 273.15)
let unit = 0.75e-12
let sampling = 2*1.5*kt/(2*unit)
let summing = kt*parasitic/(2*unit^2)
let refresh = kt/(4*0.30^2*8e-12)
let booster = 4*(kt/0.3e-12)/(4*0.30*15)^2
let amplifier = $amplifier
let total = amplifier + sampling + summing + refresh + booster
let total_mv = 1000*sqrt(total)
let amplifier_uv = 1e6*sqrt(amplifier)
let amplifier_e9 = amplifier*1e9
let sampling_e9 = sampling*1e9
let summing_e9 = summing*1e9
let refresh_e9 = refresh*1e9
let booster_e9 = booster*1e9
let parasitic_ff = parasitic*1e15

echo "amplifier_noise_uv = $&amplifier_uv"
echo "amplifier_e9_v2 = $&amplifier_e9"
echo "sampling_e9_v2 = $&sampling_e9"
echo "summing_e9_v2 = $&summing_e9"
echo "refresh_e9_v2 = $&refresh_e9"
echo "booster_e9_v2 = $&booster_e9"
echo "summing_parasitic_ff = $&parasitic_ff"
echo "input_noise_mv = $&total_mv"
.endc

.end
