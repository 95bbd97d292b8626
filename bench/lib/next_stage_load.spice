.subckt next_stage_load outp outn vcm p2 p2b p2e p2eb vdd vss

* cs1' and cs2', 0.375 pf a side each
xcs1p_1 topp bottom1p cap_cmim w=11.13u l=11.13u
xcs1p_2 topp bottom1p cap_cmim w=11.13u l=11.13u
xcs1n_1 topn bottom1n cap_cmim w=11.13u l=11.13u
xcs1n_2 topn bottom1n cap_cmim w=11.13u l=11.13u
xcs2p_1 heldp bottom2p cap_cmim w=11.13u l=11.13u
xcs2p_2 heldp bottom2p cap_cmim w=11.13u l=11.13u
xcs2n_1 heldn bottom2n cap_cmim w=11.13u l=11.13u
xcs2n_2 heldn bottom2n cap_cmim w=11.13u l=11.13u

* bottoms on the outputs in p2
xtrack1p outp bottom1p p2 p2b vdd vss bootstrap_switch w=4u cb=0.1p
xtrack2p outp bottom2p p2 p2b vdd vss bootstrap_switch w=4u cb=0.1p
xtrack1n outn bottom1n p2 p2b vdd vss bootstrap_switch w=4u cb=0.1p
xtrack2n outn bottom2n p2 p2b vdd vss bootstrap_switch w=4u cb=0.1p

* bottoms on vcm otherwise
xpark1p vcm bottom1p p2b p2 vdd vss bootstrap_switch w=2u cb=0.05p
xpark2p vcm bottom2p p2b p2 vdd vss bootstrap_switch w=2u cb=0.05p
xpark1n vcm bottom1n p2b p2 vdd vss bootstrap_switch w=2u cb=0.05p
xpark2n vcm bottom2n p2b p2 vdd vss bootstrap_switch w=2u cb=0.05p

* floating top switch of cs1', open on p2e, two halves
xjoinp topp middle p2e p2eb vdd vss bootstrap_switch w=2u cb=0.05p
xjoinn topn middle p2e p2eb vdd vss bootstrap_switch w=2u cb=0.05p

* cs2' tops to vcm until p2e falls
* Small switches keep the parasitic on heldp and heldn near 1 fF, because it
* scales the residue read from them (0.18 % low at tt).
xholdp vcm heldp p2e p2eb vdd vss bootstrap_switch w=1u cb=25f
xholdn vcm heldn p2e p2eb vdd vss bootstrap_switch w=1u cb=25f

.ends next_stage_load
