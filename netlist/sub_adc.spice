* sub_adc

.subckt sub_adc vinp vinn vrefp vrefn p1 p1b p1a p1ab p2 p2b p2a p2ab strobe dp dn selp selpb seln selnb selz selzb vdd vss

* comparators at plus and minus vref/4
xupper vinp vinn vrefp vrefn dp dpb_latch p1 p1b p1a p1ab p2a p2ab strobe vdd vss comparator
xlower vinn vinp vrefp vrefn dn dnb_latch p1 p1b p1a p1ab p2a p2ab strobe vdd vss comparator

* decode
xinvertp dpb dp vdd vss sg13g2_inv_1
xinvertn dnb dn vdd vss sg13g2_inv_1
xdecodep nodep p2b dpb vdd vss sg13g2_nor2_1
xdecoden noden p2b dnb vdd vss sg13g2_nor2_1
* one stage shorter than selp and seln, so selz falls before either rises
xdecodez nodez p2b dp dn vdd vss sg13g2_nor3_1

* selp drivers, 50 fF each
xsplitp midp nodep vdd vss sg13g2_inv_1
xdrivep selp midp vdd vss sg13g2_inv_4
xdrivepb selpb nodep vdd vss sg13g2_inv_2

* seln drivers
xsplitn midn noden vdd vss sg13g2_inv_1
xdriven seln midn vdd vss sg13g2_inv_4
xdrivenb selnb noden vdd vss sg13g2_inv_2

* selz drivers
xsplitz midz nodez vdd vss sg13g2_inv_1
xdrivez selz midz vdd vss sg13g2_inv_4
xdrivezb selzb nodez vdd vss sg13g2_inv_2

.ends sub_adc
