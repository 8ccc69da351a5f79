* Pulse-width comparator level

.subckt pwc vdd vss clk align mode_trim trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] dec div16_clk
Xcounter vdd vss clk align mode_trim en_a en_b strobe reset div16_clk pwc_counter
Xintegrators vdd vss en_a en_b reset itrim_a itrim_b va vb pwc_integrators
Xtrim vdd vss trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] itrim_a itrim_b trim_dac

* vb goes to the positive input because the wider slot leaves its integrator lower
Xcomparator vdd vss strobe vb va dec strongarm
.ends pwc
