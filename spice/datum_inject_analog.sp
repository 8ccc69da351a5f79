* datum_inject_analog: every analog block of the IP, logic outside
.subckt datum_inject_analog vdd vss ref_in clk_out
+ band[4] band[3] band[2] band[1] band[0]
+ fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ nsel[1] nsel[0] dither[2] dither[1] dither[0] inj_en align mode_trim
+ trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ sel_pll ref_dead fb_clk early late ahead dec div16_clk

* oscillator and injection
xdco vdd vss band[4] band[3] band[2] band[1] band[0]
+ fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] p1 n1 p2 n2 vring dco

* the return flip's replica stages run on the ring's own supply
xref_buffer vdd vss vring ref_in inj_en inj_p inj_n ref_late ref_buffer
xcscs vdd vss p1 n1 inj_p inj_n cscs

* feedback and detectors
xfb_divider vdd vss p2 nsel[1] nsel[0] fb_clk fb_divider
* The PFD takes the reference late by the first flip's own path, so ACQUIRE leaves the injected edge on the
* ring edge that launches fb_clk, where the PWC's EN slot has it in its middle.
xpfd vdd vss ref_late fb_clk dither[2] dither[1] dither[0] early late ahead pfd_bb
xpwc vdd vss p2 align mode_trim trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] dec div16_clk pwc

* output
xout_buffer vdd vss n2 clk_pll out_buffer
xclk_mux vdd vss ref_in clk_pll sel_pll ref_dead clk_out clk_mux
.ends
