* clock_generator

.subckt clock_generator clk p1 p1b p1a p1ab p2 p2b p2a p2ab p2e p2eb strobe vdd vss

* input buffer
xinput tap0 clk vdd vss sg13g2_buf_2

* delay line
* tap0 to tap1 sets the p1a lead, 0.67 ns at ff_cold
xdelay1 early1 tap0 vdd vss sg13g2_dlygate4sd3_1
xdelay2 early2 early1 vdd vss sg13g2_dlygate4sd3_1
xdelay3 early3 early2 vdd vss sg13g2_dlygate4sd2_1
xdelay4 tap1 early3 vdd vss sg13g2_dlygate4sd1_1
* tap1 to tap3 sets the p1 to p2 gap, 1.1 ns at ff_cold and 2.1 ns at ss_cold
xdelay5 lead1 tap1 vdd vss sg13g2_dlygate4sd3_1
xdelay6 tap2 lead1 vdd vss sg13g2_dlygate4sd3_1
xdelay7 lead2 tap2 vdd vss sg13g2_dlygate4sd1_1
xdelay8 tapstrobe lead2 vdd vss sg13g2_dlygate4sd3_1
xdelay9 tap3 tapstrobe vdd vss sg13g2_dlygate4sd3_1
* tap3 to tap4 keeps p2a and the strobe ahead of p1 and p1a
xdelay10 tapreset tap3 vdd vss sg13g2_dlygate4sd3_1
xdelay11 tap4 tapreset vdd vss sg13g2_dlygate4sd3_1

* inverted taps
xinvert0 tap0b tap0 vdd vss sg13g2_inv_1
xinvert2 tap2b tap2 vdd vss sg13g2_inv_1
xinvert3 tap3b tap3 vdd vss sg13g2_inv_1
xinvertstrobe tapstrobeb tapstrobe vdd vss sg13g2_inv_1
xinvertreset tapresetb tapreset vdd vss sg13g2_inv_1

* phase logic
xlogicp1a nodep1a tap0 tap4 vdd vss sg13g2_nor2_1
xlogicp1 nodep1 tap1 tap4 vdd vss sg13g2_nor2_1
xlogicp2a nodep2a tap2b tapresetb vdd vss sg13g2_nand2_1
xlogicp2 nodep2 tap3b vdd vss sg13g2_inv_1
xlogicp2e nodep2e tap0b tap3b vdd vss sg13g2_nor2_1
xlogicstrobe nodestrobe tapstrobeb tapresetb vdd vss sg13g2_nand2_1

* p1a drivers
* inv_8 gives a 0.1 ns edge into 150 fF
* the complement has one stage less, so a weaker inv_4 lands it within 35 ps
xsplitp1a midp1a nodep1a vdd vss sg13g2_inv_2
xdrivep1a p1a midp1a vdd vss sg13g2_inv_8
xdrivep1ab p1ab nodep1a vdd vss sg13g2_inv_4

* p1 drivers
xsplitp1 midp1 nodep1 vdd vss sg13g2_inv_2
xdrivep1 p1 midp1 vdd vss sg13g2_inv_8
xdrivep1b p1b nodep1 vdd vss sg13g2_inv_4

* p2a drivers
xsplitp2a midp2a nodep2a vdd vss sg13g2_inv_2
xdrivep2a p2a midp2a vdd vss sg13g2_inv_8
xdrivep2ab p2ab nodep2a vdd vss sg13g2_inv_4

* p2 drivers
xsplitp2 midp2 nodep2 vdd vss sg13g2_inv_2
xdrivep2 p2 midp2 vdd vss sg13g2_inv_8
xdrivep2b p2b nodep2 vdd vss sg13g2_inv_4

* p2e drivers
* 50 fF, same split at a third of the size
xsplitp2e midp2e nodep2e vdd vss sg13g2_inv_1
xdrivep2e p2e midp2e vdd vss sg13g2_inv_4
xdrivep2eb p2eb nodep2e vdd vss sg13g2_inv_2

* strobe driver
* 50 fF
xsplitstrobe midstrobe nodestrobe vdd vss sg13g2_inv_1
xdrivestrobe strobe midstrobe vdd vss sg13g2_inv_4

.ends clock_generator
