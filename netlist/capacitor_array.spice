.subckt capacitor_array xp xn fp fn b1p b1n b2p b2n outp outn vss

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

* ring of dummies, both plates grounded
xdummy_1 vss vss cap_cmim w=11.13u l=11.13u
xdummy_2 vss vss cap_cmim w=11.13u l=11.13u
xdummy_3 vss vss cap_cmim w=11.13u l=11.13u
xdummy_4 vss vss cap_cmim w=11.13u l=11.13u
xdummy_5 vss vss cap_cmim w=11.13u l=11.13u
xdummy_6 vss vss cap_cmim w=11.13u l=11.13u
xdummy_7 vss vss cap_cmim w=11.13u l=11.13u
xdummy_8 vss vss cap_cmim w=11.13u l=11.13u
xdummy_9 vss vss cap_cmim w=11.13u l=11.13u
xdummy_10 vss vss cap_cmim w=11.13u l=11.13u
xdummy_11 vss vss cap_cmim w=11.13u l=11.13u
xdummy_12 vss vss cap_cmim w=11.13u l=11.13u
xdummy_13 vss vss cap_cmim w=11.13u l=11.13u
xdummy_14 vss vss cap_cmim w=11.13u l=11.13u
xdummy_15 vss vss cap_cmim w=11.13u l=11.13u
xdummy_16 vss vss cap_cmim w=11.13u l=11.13u
xdummy_17 vss vss cap_cmim w=11.13u l=11.13u
xdummy_18 vss vss cap_cmim w=11.13u l=11.13u
xdummy_19 vss vss cap_cmim w=11.13u l=11.13u
xdummy_20 vss vss cap_cmim w=11.13u l=11.13u
xdummy_21 vss vss cap_cmim w=11.13u l=11.13u
xdummy_22 vss vss cap_cmim w=11.13u l=11.13u
xdummy_23 vss vss cap_cmim w=11.13u l=11.13u
xdummy_24 vss vss cap_cmim w=11.13u l=11.13u

.ends capacitor_array
