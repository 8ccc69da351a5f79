* Clock mux stand-in: a plain select, with no switchover protection

.subckt clk_mux vdd vss clk_ref clk_pll sel_pll ref_dead clk_out
Bout clk_out vss V=logic_level(v(sel_pll))*v(clk_pll)
+ +(1-logic_level(v(sel_pll)))*(1-logic_level(v(ref_dead)))*v(clk_ref)
.ends
