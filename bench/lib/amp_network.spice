.subckt amp_network xp xn outp outn vcm refp refn loadnoise=1

* the stage's capacitor array in amplify, cs1 tops joined to the summing nodes
xarray xp xn xp xn dacp dacn joinp joinn outp outn 0 capacitor_array

* reset, dummy and join switches and the route on each summing node, and the
* common-mode compensation capacitor, whose p2 plate is held in amplify
xwxp xp vcm cparasitic c=40f
xwxn xn vcm cparasitic c=40f
xcompp xp 0 cap_cmim w=4.47u l=4.47u
xcompn xn 0 cap_cmim w=4.47u l=4.47u

* dac switches to the references and s2 joining the cs2 bottoms
rdacp dacp refp 300
rdacn dacn refn 300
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
