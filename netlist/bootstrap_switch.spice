.subckt bootstrap_switch a b on onb vdd vss w=4u cb=0.1p

* main switch, drain b between two fingers
* 0.39 kohm at 0.8 V, ss_cold, for w = 4 um
xmain b gate a vss sg13_lv_nmos w={w} l=0.13u ng=2
+ as={w*0.34e-6} ad={w*0.19e-6} ps={2*w+1.36e-6} pd={w+0.76e-6}

* boot capacitor, charged to vdd while off
* 25 fF per um of w keeps vgs near 0.9 vdd
xboot top bottom cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}
* recharges cb well inside one half period
xcharge vdd gate top top sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* Weak on purpose: xground overlaps xfollow while the gate falls, and a strong
* device would pull about 6 fC out of terminal a at every opening.
xground bottom onb vss vss sg13_lv_nmos w=0.3u l=1u ng=1
+ as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6

* bottom plate follows a while on
* a quarter of w, bottom plate settles with the main switch
xfollow a gate bottom vss sg13_lv_nmos w={max(w/4,0.5e-6)} l=0.13u ng=1
+ as={max(w/4,0.5e-6)*0.34e-6} ad={max(w/4,0.5e-6)*0.34e-6}
+ ps={2*max(w/4,0.5e-6)+0.68e-6} pd={2*max(w/4,0.5e-6)+0.68e-6}

* top plate onto the gate
* Weak on purpose: the gate rises over about 1 ns, so b follows a before the
* gate settles and vgd stays below vdd after a full-scale jump.
xpass gate guard top top sg13_lv_pmos w={max(0.075*w,0.3e-6)} l=0.3u ng=1
+ as={max(0.075*w,0.3e-6)*0.34e-6} ad={max(0.075*w,0.3e-6)*0.34e-6}
+ ps={2*max(0.075*w,0.3e-6)+0.68e-6} pd={2*max(0.075*w,0.3e-6)+0.68e-6}
* guard drivers, small loads only
xrelease guard on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xstart guard on bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xhold guard gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

* gate discharge
* The cascode keeps the boosted gate within vdd of every terminal. At 1 um the
* gate of a 4 um switch falls in about 0.2 ns.
xcascode gate vdd stack vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* The gate discharges into the phase line, not into vss. At closing onb falls
* before the guard opens xpass, and a gate tied to vss floats in between and is
* pulled 30 mV to 70 mV below vss by onb and the guard. Tied to the phase line it
* follows the line as it rises.
xoff stack onb on vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

.ends bootstrap_switch
