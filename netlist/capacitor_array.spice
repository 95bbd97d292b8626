.subckt capacitor_array xp xn fp fn b1p b1n b2p b2n outp outn

* units of 0.75 pf as four 0.1875 pf sub-units, area plus edge
* cs1p
xcs1p_1 fp b1p cap_cmim w=11.13u l=11.13u
xcs1p_2 fp b1p cap_cmim w=11.13u l=11.13u
xcs1p_3 fp b1p cap_cmim w=11.13u l=11.13u
xcs1p_4 fp b1p cap_cmim w=11.13u l=11.13u

* cs1n
xcs1n_1 fn b1n cap_cmim w=11.13u l=11.13u
xcs1n_2 fn b1n cap_cmim w=11.13u l=11.13u
xcs1n_3 fn b1n cap_cmim w=11.13u l=11.13u
xcs1n_4 fn b1n cap_cmim w=11.13u l=11.13u

* cs2p
xcs2p_1 xp b2p cap_cmim w=11.13u l=11.13u
xcs2p_2 xp b2p cap_cmim w=11.13u l=11.13u
xcs2p_3 xp b2p cap_cmim w=11.13u l=11.13u
xcs2p_4 xp b2p cap_cmim w=11.13u l=11.13u

* cs2n
xcs2n_1 xn b2n cap_cmim w=11.13u l=11.13u
xcs2n_2 xn b2n cap_cmim w=11.13u l=11.13u
xcs2n_3 xn b2n cap_cmim w=11.13u l=11.13u
xcs2n_4 xn b2n cap_cmim w=11.13u l=11.13u

* cfp
xcfp_1 xp outp cap_cmim w=11.13u l=11.13u
xcfp_2 xp outp cap_cmim w=11.13u l=11.13u
xcfp_3 xp outp cap_cmim w=11.13u l=11.13u
xcfp_4 xp outp cap_cmim w=11.13u l=11.13u

* cfn
xcfn_1 xn outn cap_cmim w=11.13u l=11.13u
xcfn_2 xn outn cap_cmim w=11.13u l=11.13u
xcfn_3 xn outn cap_cmim w=11.13u l=11.13u
xcfn_4 xn outn cap_cmim w=11.13u l=11.13u

* substrate wiring estimates
* The array has no ground port, so plate and route loads go to node 0 (substrate)
* until the drawn array is extracted.
xwb1p b1p 0 cparasitic c=12f
xwb1n b1n 0 cparasitic c=12f
xwb2p b2p 0 cparasitic c=12f
xwb2n b2n 0 cparasitic c=12f
xwoutp outp 0 cparasitic c=12f
xwoutn outn 0 cparasitic c=12f
xwfp fp 0 cparasitic c=4f
xwfn fn 0 cparasitic c=4f
xwxp xp 0 cparasitic c=8f
xwxn xn 0 cparasitic c=8f

.ends capacitor_array
