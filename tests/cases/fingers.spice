* amplifier_core, extracted by Magic
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=3.2u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=1u l=0.3u pre_layout=0
X4 a vss cap_cmim l=5u w=5u
Cw0 a b 1.5e-16
.ends pair
