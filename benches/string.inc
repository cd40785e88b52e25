* Bias tree and threshold string with the code pins' level shifters, loaded as the other blocks
* would load the tree (needs fixture.inc)
.subckt string_slice tap code0 code1 code2 vref vdd vddl vsup
Xiref iref vsup iref_source
Xbias iref vdd 0 ib_a ib_b ib_sink ib_cmp ib_str ib_wake gxa gxb gka gkb gsink vdd 0 bias

* code pins up to vdd through the macro's own level shifters
Xlc0 code0 c0 c0b vddl vdd 0 levelup
Xlc1 code1 c1 c1b vddl vdd 0 levelup
Xlc2 code2 c2 c2b vddl vdd 0 levelup
Xlad ib_str vref tap c0 c0b c1 c1b c2 c2b vdd 0 ladder

* loads that the other blocks would give the tree
Ria ib_a vdd 100k
Rib ib_b vdd 100k
Ris ib_sink 0 100k
Ric ib_cmp 0 100k
Riw ib_wake 0 100k
Rga gxa vdd 1g
Rgb gxb vdd 1g
Rka gka vdd 1g
Rkb gkb vdd 1g
Rgs gsink 0 1g
.ends string_slice
