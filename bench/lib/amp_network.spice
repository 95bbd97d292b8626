.subckt amp_network xp xn outp outn vcm loadnoise=1

* sampling and feedback capacitors in amplify, 0.75 pF each
xcs1p xp dacp cap_cmim w=22.36u l=22.36u
xcs2p xp joinp cap_cmim w=22.36u l=22.36u
xcfp xp outp cap_cmim w=22.36u l=22.36u
xcs1n xn dacn cap_cmim w=22.36u l=22.36u
xcs2n xn joinn cap_cmim w=22.36u l=22.36u
xcfn xn outn cap_cmim w=22.36u l=22.36u
xwxp xp vcm cparasitic c=100f
xwxn xn vcm cparasitic c=100f

* dac switches to the references and s2 joining the cs2 bottoms
rdacp dacp vcm 300
rdacn dacn vcm 300
rjoin joinp joinn 300

* next stage in its sampling phase, 0.375 pF held and 0.375 pF floating a side; its
* switch noise belongs to the next stage, so the noise bench turns it off
rheldp outp heldbp 300 noisy={loadnoise}
rheldn outn heldbn 300 noisy={loadnoise}
xheldp heldtp heldbp cap_cmim w=15.81u l=15.81u
xheldn heldtn heldbn cap_cmim w=15.81u l=15.81u
rresetp heldtp vcm 300 noisy={loadnoise}
rresetn heldtn vcm 300 noisy={loadnoise}
rfloatp outp floatbp 300 noisy={loadnoise}
rfloatn outn floatbn 300 noisy={loadnoise}
xfloatp floattp floatbp cap_cmim w=15.81u l=15.81u
xfloatn floattn floatbn cap_cmim w=15.81u l=15.81u
rfloat floattp floattn 300 noisy={loadnoise}
xwop outp vcm cparasitic c=100f
xwon outn vcm cparasitic c=100f

* dc paths for the floating joins, open above 1 Hz
ljoinp joinp vcm 1e9
ljoinn joinn vcm 1e9
lfloatp floattp vcm 1e9
lfloatn floattn vcm 1e9

.ends amp_network
