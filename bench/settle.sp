closed-loop settling of the amplifier core after a supply ramp

.include netlist/bootstrap_switch.spice
.include netlist/amplifier_core.spice
.include netlist/bias.spice

* supply ramp and reference
vsupply vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
xbias iref vcm vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp vdd 0 bias
xdut xp xn outp outn vbn vbp vbnb vbpb vnodea vnodeb vcasn vcasp p1a p1ab p2a p2ab vdd 0 amplifier_core

* phases, buffered by stdcells so they follow the supply
vclock1 clock1 0 pulse({vdd} 0 47n 100p 100p 50n 100n)
vclock1a clock1a 0 pulse({vdd} 0 46n 100p 100p 51.1n 100n)
vclock2a clock2a 0 pulse(0 {vdd} 48n 100p 100p 48n 100n)
xbuf1 p1 clock1 vdd 0 sg13g2_buf_1
xinv1 p1b clock1 vdd 0 sg13g2_inv_1
xbuf1a p1a clock1a vdd 0 sg13g2_buf_1
xinv1a p1ab clock1a vdd 0 sg13g2_inv_1
xbuf2a p2a clock2a vdd 0 sg13g2_buf_1
xinv2a p2ab clock2a vdd 0 sg13g2_inv_1

* sampling and feedback capacitors, 0.75 pF each
xcs1p xp bottomp cap_cmim w=22.36u l=22.36u
xcs2p xp bottomp cap_cmim w=22.36u l=22.36u
xcfp xp outp cap_cmim w=22.36u l=22.36u
xcs1n xn bottomn cap_cmim w=22.36u l=22.36u
xcs2n xn bottomn cap_cmim w=22.36u l=22.36u
xcfn xn outn cap_cmim w=22.36u l=22.36u
xwxp xp 0 cparasitic c=100f
xwxn xn 0 cparasitic c=100f

* resets
xresetxp vcm xp p1a p1ab vdd 0 bootstrap_switch w=4u cb=0.1p
xresetxn vcm xn p1a p1ab vdd 0 bootstrap_switch w=4u cb=0.1p
xresetop vcm outp p1 p1b vdd 0 bootstrap_switch w=4u cb=0.1p
xreseton vcm outn p1 p1b vdd 0 bootstrap_switch w=4u cb=0.1p

* next-stage load and wiring
xloadp outp 0 cap_cmim w=22.36u l=22.36u
xloadn outn 0 cap_cmim w=22.36u l=22.36u
xwop outp 0 cparasitic c=100f
xwon outn 0 cparasitic c=100f

* Input step at p2 rise, 0.125 V differential on the bottoms for 0.25 V at the output. The
* steps wait 1.85 us after the ramp because the bias lines settle with the refresh over
* about 1 us.
vstepp drivep vcm pwl(0 0 2849n 0 2849.1n 62.5m 2897n 62.5m 2897.1n 0 2949n 0 2949.1n -62.5m 2997n -62.5m 2997.1n 0)
vstepn driven vcm pwl(0 0 2849n 0 2849.1n -62.5m 2897n -62.5m 2897.1n 0 2949n 0 2949.1n 62.5m 2997n 62.5m 2997.1n 0)
rbottomp drivep bottomp 100
rbottomn driven bottomn 100

.control
set num_threads=1
save outp outn vcm vdd xp xn
save xdut.xsidep.xstack.gn xdut.xsidep.xstack.gp xdut.xsidep.xlower.far xdut.xsidep.xlower.sense
save xdut.xsidep.xupper.far xdut.xsidep.xupper.sense xdut.xsiden.xstack.gn xdut.xsiden.xstack.gp
save xdut.xsiden.xlower.far xdut.xsiden.xlower.sense xdut.xsiden.xupper.far xdut.xsiden.xupper.sense
tran 20p 3000n 0 100p

* steps start at 2849 ns and 2949 ns, read 42 ns later and at the end of amplify
let residue = v(outp) - v(outn)
meas tran up_late find residue at=2891n
meas tran up_end find residue at=2895.5n
meas tran down_late find residue at=2991n
meas tran down_end find residue at=2995.5n
meas tran common find v(outp) at=2891n
meas tran common_n find v(outn) at=2891n
meas tran centre find v(vcm) at=2891n
meas tran supply find v(vdd) at=2891n
meas tran idle_early find v(outp) at=2695.5n
meas tran idle_late find v(outp) at=2795.5n

let error_up = 100*abs(up_late + 0.25)/0.5
let error_down = 100*abs(down_late - 0.25)/0.5
let settle_error = error_up
if error_down > error_up
  let settle_error = error_down
end
let dynamic_up = 100*abs(up_late - up_end)/0.5
let dynamic_down = 100*abs(down_late - down_end)/0.5
let dynamic_error = dynamic_up
if dynamic_down > dynamic_up
  let dynamic_error = dynamic_down
end
let output_cm = (common + common_n)/2
let cm_shift = 1000*abs(output_cm - centre)
let vcm_error = 1000*abs(centre - supply/2)
let drift = 1000*abs(idle_late - idle_early)

* Voltage across each capacitor-held node once the up step has settled, 22 to 46.5 ns
* into amplify, doubled for the whole phase. The open_loop bench holds these constant.
let held_droop = 0
foreach side p n
  let held_gn = v(x{$side}) - v(xdut.xside{$side}.xstack.gn)
  let held_gp = v(x{$side}) - v(xdut.xside{$side}.xstack.gp)
  let held_a = v(xdut.xside{$side}.xlower.far) - v(xdut.xside{$side}.xlower.sense)
  let held_b = v(xdut.xside{$side}.xupper.far) - v(xdut.xside{$side}.xupper.sense)
  foreach node gn gp a b
    meas tran held_start find held_{$node} at=2871n
    meas tran held_end find held_{$node} at=2895.5n
    let change = 2*abs(held_end - held_start)
    echo "held $side $node $&held_start $&held_end"
    if change > held_droop
      let held_droop = change
    end
  end
end
let held_droop_uv = 1e6*held_droop

echo "settle_error_pct_fs = $&settle_error"
echo "dynamic_error_pct_fs = $&dynamic_error"
echo "output_cm_v = $&output_cm"
echo "output_cm_shift_mv = $&cm_shift"
echo "vcm_error_mv = $&vcm_error"
echo "idle_drift_mv = $&drift"
echo "held_droop_uv = $&held_droop_uv"
.endc

.end
