* comparator

.subckt comparator inp inn refp refn dout doutb p1 p1b p1a p1ab p2a p2ab strobe vdd vss

* input tracking
* 20 kohm worst case, settles 0.1 pF well within p1
xtrackpn bip p1 inp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrackpp bip p1b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtracknn bin p1 inn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtracknp bin p1b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference tracking, crossed for a threshold of plus vref/4
* half the input size for a quarter of the load
xreferencepn brp p1 refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreferencepp brp p1b refn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreferencenn brn p1 refp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreferencenp brn p1b refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sampling capacitors, 25 fF units, Cin four units and Cref one
xinputp1 tp bip cap_cmim w=4.08u l=4.08u
xinputp2 tp bip cap_cmim w=4.08u l=4.08u
xinputp3 tp bip cap_cmim w=4.08u l=4.08u
xinputp4 tp bip cap_cmim w=4.08u l=4.08u
xreferencep tp brp cap_cmim w=4.08u l=4.08u
xinputn1 tn bin cap_cmim w=4.08u l=4.08u
xinputn2 tn bin cap_cmim w=4.08u l=4.08u
xinputn3 tn bin cap_cmim w=4.08u l=4.08u
xinputn4 tn bin cap_cmim w=4.08u l=4.08u
xreferencen tn brn cap_cmim w=4.08u l=4.08u

* bottom plates joined at vss
* a join at mid-supply has almost no gate drive at ss_cold and takes 1.5 ns, so each bottom plate goes to vss (p2ab is unused)
* 0.2 ns at ss_cold, widths in the 4 to 1 ratio of the capacitors
xjoinp bip p2a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xjoinn bin p2a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xjoinreferencep brp p2a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xjoinreferencen brn p2a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* top-plate hold
* 0.6 ns on 0.17 pF
xholdp tp p1ab vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdn tn p1ab vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch
* 3 um2 a side for 3.2 mV sigma of the pair
xpairp dip tp tail vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpairn din tn tail vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* full strobe drive, 1.05 ns to decide 1 mV at ss_cold
xtail tail strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.2 um length for lower threshold mismatch
xcrossnp op on dip vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrossnn on op din vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrosspp op on vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrosspn on op vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch reset
* minimum size, strobe is low for 50 ns
xresetop op strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreseton on strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xresetdip dip strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xresetdin din strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers
* three stages keep the output load off the latch, because 20 fF on one side moves the trip point by 4 mV
xisolatep isolatep on vdd vss sg13g2_inv_1
xisolaten isolaten op vdd vss sg13g2_inv_1
xrestorep restorep isolatep vdd vss sg13g2_inv_1
xrestoren restoren isolaten vdd vss sg13g2_inv_1
* decode gates and the dp or dn port
xbufferp dout restorep vdd vss sg13g2_inv_2
xbuffern doutb restoren vdd vss sg13g2_inv_2

.ends comparator
