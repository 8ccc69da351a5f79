clk_mux switchover testbench at 4.5 GHz

.param tref=4n tpll={1/4.5e9} vring=0.42
vdd vdd 0 {vdd}

* ring node at 4.5 GHz, swinging from vss to vring (0.42 V at tt), through the output buffer
vpll pll_src 0 sin({vring/2} {vring/2} {1/tpll} 0 0 -90)
rpll pll_src pll_ring 200
xbuffer vdd 0 pll_ring pll out_buffer

* a second buffer on its own supply into the 20 fF tree load
vdd_buffer vdd_buffer 0 {vdd}
xbuffer_tree vdd_buffer 0 pll_ring tree out_buffer
ctree tree 0 20f

* both switchovers, starting on the ring: reference shifted by quarter ring periods,
* sel_pll falling at quarter-period steps
vref_phase0 ref_src_phase0 0 pulse({vdd} 0 920.0p 15p 15p {tref/2-15p} {tref})
rref_phase0 ref_src_phase0 ref_phase0 500
vsel_phase0 sel_src_phase0 0 pwl(0 {vdd} 350.0p {vdd} 370.0p 0 3100.0p 0 3120.0p {vdd})
rsel_phase0 sel_src_phase0 sel_phase0 1k
vdead_phase0 dead_src_phase0 0 0
rdead_phase0 dead_src_phase0 dead_phase0 1k
xphase0 vdd 0 ref_phase0 pll sel_phase0 dead_phase0 out_phase0 clk_mux
cload_phase0 out_phase0 0 20f

vref_phase1 ref_src_phase1 0 pulse({vdd} 0 975.6p 15p 15p {tref/2-15p} {tref})
rref_phase1 ref_src_phase1 ref_phase1 500
vsel_phase1 sel_src_phase1 0 pwl(0 {vdd} 405.6p {vdd} 425.6p 0 3100.0p 0 3120.0p {vdd})
rsel_phase1 sel_src_phase1 sel_phase1 1k
vdead_phase1 dead_src_phase1 0 0
rdead_phase1 dead_src_phase1 dead_phase1 1k
xphase1 vdd 0 ref_phase1 pll sel_phase1 dead_phase1 out_phase1 clk_mux
cload_phase1 out_phase1 0 20f

vref_phase2 ref_src_phase2 0 pulse({vdd} 0 1031.1p 15p 15p {tref/2-15p} {tref})
rref_phase2 ref_src_phase2 ref_phase2 500
vsel_phase2 sel_src_phase2 0 pwl(0 {vdd} 461.1p {vdd} 481.1p 0 3100.0p 0 3120.0p {vdd})
rsel_phase2 sel_src_phase2 sel_phase2 1k
vdead_phase2 dead_src_phase2 0 0
rdead_phase2 dead_src_phase2 dead_phase2 1k
xphase2 vdd 0 ref_phase2 pll sel_phase2 dead_phase2 out_phase2 clk_mux
cload_phase2 out_phase2 0 20f

vref_phase3 ref_src_phase3 0 pulse({vdd} 0 1086.7p 15p 15p {tref/2-15p} {tref})
rref_phase3 ref_src_phase3 ref_phase3 500
vsel_phase3 sel_src_phase3 0 pwl(0 {vdd} 516.7p {vdd} 536.7p 0 3100.0p 0 3120.0p {vdd})
rsel_phase3 sel_src_phase3 sel_phase3 1k
vdead_phase3 dead_src_phase3 0 0
rdead_phase3 dead_src_phase3 dead_phase3 1k
xphase3 vdd 0 ref_phase3 pll sel_phase3 dead_phase3 out_phase3 clk_mux
cload_phase3 out_phase3 0 20f

* reference stops low, then ref_dead and sel_pll
vdd_mux vdd_mux 0 {vdd}
vref_dead_low ref_src_dead_low 0 pwl(0 {vdd} 500.0p {vdd} 515.0p 0)
rref_dead_low ref_src_dead_low ref_dead_low 500
vsel_dead_low sel_src_dead_low 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_dead_low sel_src_dead_low sel_dead_low 1k
vdead_dead_low dead_src_dead_low 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_dead_low dead_src_dead_low dead_dead_low 1k
xdead_low vdd_mux 0 ref_dead_low pll sel_dead_low dead_dead_low out_dead_low clk_mux
cload_dead_low out_dead_low 0 20f

* reference stops high
vref_dead_high ref_src_dead_high 0 pwl(0 {vdd} 500.0p {vdd} 515.0p 0 2500.0p 0 2515.0p {vdd})
rref_dead_high ref_src_dead_high ref_dead_high 500
vsel_dead_high sel_src_dead_high 0 pwl(0 0 3550.0p 0 3570.0p {vdd})
rsel_dead_high sel_src_dead_high sel_dead_high 1k
vdead_dead_high dead_src_dead_high 0 pwl(0 0 3500.0p 0 3520.0p {vdd})
rdead_dead_high dead_src_dead_high dead_dead_high 1k
xdead_high vdd 0 ref_dead_high pll sel_dead_high dead_dead_high out_dead_high clk_mux
cload_dead_high out_dead_high 0 20f

* reference returning around the rise of ref_dead at 1.5 ns, sel_pll 50 ps behind it (clock_switch
* raises both on one div16_clk edge)

* stopped low, restarting 80, 40 and 20 ps before ref_dead and 8, 18 and 60 ps after it
* The early cases are where an unguarded clear cuts a runt. Until the ref_dead latch decides (between
* the 8 and 18 ps cases) the first pulse runs until the forced clear, and later the latch passes the
* clear ahead of the reference.
vref_restart_early80 ref_src_restart_early80 0 pwl(0 {vdd} 500.0p {vdd} 515.0p 0 1420.0p 0 1435.0p {vdd} 3420.0p {vdd} 3435.0p 0 5420.0p 0 5435.0p {vdd})
rref_restart_early80 ref_src_restart_early80 ref_restart_early80 500
vsel_restart_early80 sel_src_restart_early80 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_restart_early80 sel_src_restart_early80 sel_restart_early80 1k
vdead_restart_early80 dead_src_restart_early80 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_restart_early80 dead_src_restart_early80 dead_restart_early80 1k
xrestart_early80 vdd 0 ref_restart_early80 pll sel_restart_early80 dead_restart_early80 out_restart_early80 clk_mux
cload_restart_early80 out_restart_early80 0 20f

vref_restart_early40 ref_src_restart_early40 0 pwl(0 {vdd} 500.0p {vdd} 515.0p 0 1460.0p 0 1475.0p {vdd} 3460.0p {vdd} 3475.0p 0 5460.0p 0 5475.0p {vdd})
rref_restart_early40 ref_src_restart_early40 ref_restart_early40 500
vsel_restart_early40 sel_src_restart_early40 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_restart_early40 sel_src_restart_early40 sel_restart_early40 1k
vdead_restart_early40 dead_src_restart_early40 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_restart_early40 dead_src_restart_early40 dead_restart_early40 1k
xrestart_early40 vdd 0 ref_restart_early40 pll sel_restart_early40 dead_restart_early40 out_restart_early40 clk_mux
cload_restart_early40 out_restart_early40 0 20f

vref_restart_early20 ref_src_restart_early20 0 pwl(0 {vdd} 500.0p {vdd} 515.0p 0 1480.0p 0 1495.0p {vdd} 3480.0p {vdd} 3495.0p 0 5480.0p 0 5495.0p {vdd})
rref_restart_early20 ref_src_restart_early20 ref_restart_early20 500
vsel_restart_early20 sel_src_restart_early20 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_restart_early20 sel_src_restart_early20 sel_restart_early20 1k
vdead_restart_early20 dead_src_restart_early20 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_restart_early20 dead_src_restart_early20 dead_restart_early20 1k
xrestart_early20 vdd 0 ref_restart_early20 pll sel_restart_early20 dead_restart_early20 out_restart_early20 clk_mux
cload_restart_early20 out_restart_early20 0 20f

vref_restart_late08 ref_src_restart_late08 0 pwl(0 {vdd} 500.0p {vdd} 515.0p 0 1508.0p 0 1523.0p {vdd} 3508.0p {vdd} 3523.0p 0 5508.0p 0 5523.0p {vdd})
rref_restart_late08 ref_src_restart_late08 ref_restart_late08 500
vsel_restart_late08 sel_src_restart_late08 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_restart_late08 sel_src_restart_late08 sel_restart_late08 1k
vdead_restart_late08 dead_src_restart_late08 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_restart_late08 dead_src_restart_late08 dead_restart_late08 1k
xrestart_late08 vdd 0 ref_restart_late08 pll sel_restart_late08 dead_restart_late08 out_restart_late08 clk_mux
cload_restart_late08 out_restart_late08 0 20f

vref_restart_late18 ref_src_restart_late18 0 pwl(0 {vdd} 500.0p {vdd} 515.0p 0 1518.0p 0 1533.0p {vdd} 3518.0p {vdd} 3533.0p 0 5518.0p 0 5533.0p {vdd})
rref_restart_late18 ref_src_restart_late18 ref_restart_late18 500
vsel_restart_late18 sel_src_restart_late18 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_restart_late18 sel_src_restart_late18 sel_restart_late18 1k
vdead_restart_late18 dead_src_restart_late18 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_restart_late18 dead_src_restart_late18 dead_restart_late18 1k
xrestart_late18 vdd 0 ref_restart_late18 pll sel_restart_late18 dead_restart_late18 out_restart_late18 clk_mux
cload_restart_late18 out_restart_late18 0 20f

vref_restart_late60 ref_src_restart_late60 0 pwl(0 {vdd} 500.0p {vdd} 515.0p 0 1560.0p 0 1575.0p {vdd} 3560.0p {vdd} 3575.0p 0 5560.0p 0 5575.0p {vdd})
rref_restart_late60 ref_src_restart_late60 ref_restart_late60 500
vsel_restart_late60 sel_src_restart_late60 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_restart_late60 sel_src_restart_late60 sel_restart_late60 1k
vdead_restart_late60 dead_src_restart_late60 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_restart_late60 dead_src_restart_late60 dead_restart_late60 1k
xrestart_late60 vdd 0 ref_restart_late60 pll sel_restart_late60 dead_restart_late60 out_restart_late60 clk_mux
cload_restart_late60 out_restart_late60 0 20f

* stopped high, back with a short low phase and rising 60, 40 and 20 ps before ref_dead, with it and
* 40 ps after it
* A swing that fades and grows back through a squaring stage's offset comes back with short low
* phases. 170 ps still passes the output rule through the mux at every corner and is far shorter than
* the 200 ps RC behind the forced clear.
vref_high_restart_early60 ref_src_high_restart_early60 0 pwl(0 {vdd} 1270.0p {vdd} 1285.0p 0 1440.0p 0 1455.0p {vdd} 3440.0p {vdd} 3455.0p 0 5440.0p 0 5455.0p {vdd})
rref_high_restart_early60 ref_src_high_restart_early60 ref_high_restart_early60 500
vsel_high_restart_early60 sel_src_high_restart_early60 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_high_restart_early60 sel_src_high_restart_early60 sel_high_restart_early60 1k
vdead_high_restart_early60 dead_src_high_restart_early60 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_high_restart_early60 dead_src_high_restart_early60 dead_high_restart_early60 1k
xhigh_restart_early60 vdd 0 ref_high_restart_early60 pll sel_high_restart_early60 dead_high_restart_early60 out_high_restart_early60 clk_mux
cload_high_restart_early60 out_high_restart_early60 0 20f

vref_high_restart_early40 ref_src_high_restart_early40 0 pwl(0 {vdd} 1290.0p {vdd} 1305.0p 0 1460.0p 0 1475.0p {vdd} 3460.0p {vdd} 3475.0p 0 5460.0p 0 5475.0p {vdd})
rref_high_restart_early40 ref_src_high_restart_early40 ref_high_restart_early40 500
vsel_high_restart_early40 sel_src_high_restart_early40 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_high_restart_early40 sel_src_high_restart_early40 sel_high_restart_early40 1k
vdead_high_restart_early40 dead_src_high_restart_early40 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_high_restart_early40 dead_src_high_restart_early40 dead_high_restart_early40 1k
xhigh_restart_early40 vdd 0 ref_high_restart_early40 pll sel_high_restart_early40 dead_high_restart_early40 out_high_restart_early40 clk_mux
cload_high_restart_early40 out_high_restart_early40 0 20f

vref_high_restart_early20 ref_src_high_restart_early20 0 pwl(0 {vdd} 1310.0p {vdd} 1325.0p 0 1480.0p 0 1495.0p {vdd} 3480.0p {vdd} 3495.0p 0 5480.0p 0 5495.0p {vdd})
rref_high_restart_early20 ref_src_high_restart_early20 ref_high_restart_early20 500
vsel_high_restart_early20 sel_src_high_restart_early20 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_high_restart_early20 sel_src_high_restart_early20 sel_high_restart_early20 1k
vdead_high_restart_early20 dead_src_high_restart_early20 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_high_restart_early20 dead_src_high_restart_early20 dead_high_restart_early20 1k
xhigh_restart_early20 vdd 0 ref_high_restart_early20 pll sel_high_restart_early20 dead_high_restart_early20 out_high_restart_early20 clk_mux
cload_high_restart_early20 out_high_restart_early20 0 20f

vref_high_restart_late00 ref_src_high_restart_late00 0 pwl(0 {vdd} 1330.0p {vdd} 1345.0p 0 1500.0p 0 1515.0p {vdd} 3500.0p {vdd} 3515.0p 0 5500.0p 0 5515.0p {vdd})
rref_high_restart_late00 ref_src_high_restart_late00 ref_high_restart_late00 500
vsel_high_restart_late00 sel_src_high_restart_late00 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_high_restart_late00 sel_src_high_restart_late00 sel_high_restart_late00 1k
vdead_high_restart_late00 dead_src_high_restart_late00 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_high_restart_late00 dead_src_high_restart_late00 dead_high_restart_late00 1k
xhigh_restart_late00 vdd 0 ref_high_restart_late00 pll sel_high_restart_late00 dead_high_restart_late00 out_high_restart_late00 clk_mux
cload_high_restart_late00 out_high_restart_late00 0 20f

vref_high_restart_late40 ref_src_high_restart_late40 0 pwl(0 {vdd} 1370.0p {vdd} 1385.0p 0 1540.0p 0 1555.0p {vdd} 3540.0p {vdd} 3555.0p 0 5540.0p 0 5555.0p {vdd})
rref_high_restart_late40 ref_src_high_restart_late40 ref_high_restart_late40 500
vsel_high_restart_late40 sel_src_high_restart_late40 0 pwl(0 0 1550.0p 0 1570.0p {vdd})
rsel_high_restart_late40 sel_src_high_restart_late40 sel_high_restart_late40 1k
vdead_high_restart_late40 dead_src_high_restart_late40 0 pwl(0 0 1500.0p 0 1520.0p {vdd})
rdead_high_restart_late40 dead_src_high_restart_late40 dead_high_restart_late40 1k
xhigh_restart_late40 vdd 0 ref_high_restart_late40 pll sel_high_restart_late40 dead_high_restart_late40 out_high_restart_late40 clk_mux
cload_high_restart_late40 out_high_restart_late40 0 20f

* start-up state
* The buffer's first stage is self-biased, so without a start value its whole chain would sit
* at mid-rail. Start the bias node at the bottom of its steady swing instead.
.ic v(xbuffer.bias)={vdd/2-vring/2} v(xbuffer_tree.bias)={vdd/2-vring/2}
* Each mux starts with the states that are held at time zero: the reference flop's slave (en_ref)
* and the ref_dead latch, both closed while the reference is high, and the last stage of the ring
* flop (en_pll_b), which floats while the ring clock is high, with en_pll to match.
.ic v(xphase0.en_ref)=0 v(xphase0.dead_hold)=0 v(xphase0.en_pll_b)=0 v(xphase0.en_pll)={vdd}
.ic v(xphase1.en_ref)=0 v(xphase1.dead_hold)=0 v(xphase1.en_pll_b)=0 v(xphase1.en_pll)={vdd}
.ic v(xphase2.en_ref)=0 v(xphase2.dead_hold)=0 v(xphase2.en_pll_b)=0 v(xphase2.en_pll)={vdd}
.ic v(xphase3.en_ref)=0 v(xphase3.dead_hold)=0 v(xphase3.en_pll_b)=0 v(xphase3.en_pll)={vdd}
.ic v(xdead_low.en_ref)={vdd} v(xdead_low.dead_hold)=0 v(xdead_low.en_pll_b)={vdd} v(xdead_low.en_pll)=0
.ic v(xdead_high.en_ref)={vdd} v(xdead_high.dead_hold)=0 v(xdead_high.en_pll_b)={vdd} v(xdead_high.en_pll)=0
.ic v(xrestart_early80.en_ref)={vdd} v(xrestart_early80.dead_hold)=0 v(xrestart_early80.en_pll_b)={vdd} v(xrestart_early80.en_pll)=0
.ic v(xrestart_early40.en_ref)={vdd} v(xrestart_early40.dead_hold)=0 v(xrestart_early40.en_pll_b)={vdd} v(xrestart_early40.en_pll)=0
.ic v(xrestart_early20.en_ref)={vdd} v(xrestart_early20.dead_hold)=0 v(xrestart_early20.en_pll_b)={vdd} v(xrestart_early20.en_pll)=0
.ic v(xrestart_late08.en_ref)={vdd} v(xrestart_late08.dead_hold)=0 v(xrestart_late08.en_pll_b)={vdd} v(xrestart_late08.en_pll)=0
.ic v(xrestart_late18.en_ref)={vdd} v(xrestart_late18.dead_hold)=0 v(xrestart_late18.en_pll_b)={vdd} v(xrestart_late18.en_pll)=0
.ic v(xrestart_late60.en_ref)={vdd} v(xrestart_late60.dead_hold)=0 v(xrestart_late60.en_pll_b)={vdd} v(xrestart_late60.en_pll)=0
.ic v(xhigh_restart_early60.en_ref)={vdd} v(xhigh_restart_early60.dead_hold)=0 v(xhigh_restart_early60.en_pll_b)={vdd} v(xhigh_restart_early60.en_pll)=0
.ic v(xhigh_restart_early40.en_ref)={vdd} v(xhigh_restart_early40.dead_hold)=0 v(xhigh_restart_early40.en_pll_b)={vdd} v(xhigh_restart_early40.en_pll)=0
.ic v(xhigh_restart_early20.en_ref)={vdd} v(xhigh_restart_early20.dead_hold)=0 v(xhigh_restart_early20.en_pll_b)={vdd} v(xhigh_restart_early20.en_pll)=0
.ic v(xhigh_restart_late00.en_ref)={vdd} v(xhigh_restart_late00.dead_hold)=0 v(xhigh_restart_late00.en_pll_b)={vdd} v(xhigh_restart_late00.en_pll)=0
.ic v(xhigh_restart_late40.en_ref)={vdd} v(xhigh_restart_late40.dead_hold)=0 v(xhigh_restart_late40.en_pll_b)={vdd} v(xhigh_restart_late40.en_pll)=0

* only what the measures read, which keeps the stored waveforms small
.save v(vdd) v(tree) i(vdd_mux) i(vdd_buffer)
.save v(out_phase0) v(out_phase1) v(out_phase2) v(out_phase3) v(out_dead_low)
.save v(out_dead_high) v(out_restart_early80) v(out_restart_early40) v(out_restart_early20) v(out_restart_late08)
.save v(out_restart_late18) v(out_restart_late60) v(out_high_restart_early60) v(out_high_restart_early40) v(out_high_restart_early20)
.save v(out_high_restart_late00) v(out_high_restart_late40)
.save v(xrestart_early80.en_pll) v(xrestart_early40.en_pll) v(xrestart_early20.en_pll) v(xrestart_late08.en_pll)
.save v(xrestart_late18.en_pll) v(xrestart_late60.en_pll) v(xhigh_restart_early60.en_pll) v(xhigh_restart_early40.en_pll)
.save v(xhigh_restart_early20.en_pll) v(xhigh_restart_late00.en_pll) v(xhigh_restart_late40.en_pll)

* rshunt gives every latch and dynamic node a DC path, so the operating point converges at
* every corner.
.options method=trap rshunt=1e9
.tran 0.5p 5.8n 0 1p

.control
run

* shortest output pulse after start-up, high or low, between threshold crossings
let threshold = v(vdd)[0] / 2
let start = 0.3n
let shortest = 1

* Every case must end on the ring clock, and the phase cases must have passed through the
* reference. A case that stalls scores a zero-width pulse.
let settled = 5n
foreach name phase0 phase1 phase2 phase3
  meas tran on_reference find v(out_$name) at=4n
  if on_reference lt threshold
    let shortest = 0
  end
end

foreach name phase0 phase1 phase2 phase3 dead_low dead_high restart_early80 restart_early40 restart_early20 restart_late08 restart_late18 restart_late60 high_restart_early60 high_restart_early40 high_restart_early20 high_restart_late00 high_restart_late40
  let above = v(out_$name) gt threshold
  let count = length(above)
  let edges = floor(mean(abs(above[1,count-1] - above[0,count-2])) * (count - 1) + 0.5)
  let own = 1
  let late = 0
  let k = 1
  meas tran edge_a when v(out_$name)=$&threshold cross=1
  while k < edges
    let k = k + 1
    meas tran edge_b when v(out_$name)=$&threshold cross=$&k
    if edge_a gt start
      if edge_b - edge_a lt own
        let own = edge_b - edge_a
      end
    end
    if edge_b gt settled
      let late = late + 1
    end
    let edge_a = edge_b
  end
  if late lt 2
    let own = 0
  end
  let own_ps = own * 1e12
  echo edges_$name = $&edges
  echo late_edges_$name = $&late
  echo pulse_ps_$name = $&own_ps
  if own lt shortest
    let shortest = own
  end
end

* returning-edge sweep, shortest pulse before the ring side takes over
* Pulses that start after the ring side's enable rises are the ring's own and stay out. A case whose
* enable never rises, or that has no pulse before it does, scores zero here and in min_pulse_pct.
* The enable is sought only after 1.5 ns, because at ss it blips over the threshold at start-up and
* sel_pll rises at 1.55 ns in every case here.
compose return_offsets values (-80) (-40) (-20) 8 18 60 (-60) (-40) (-20) 0 40
compose return_from_high values 0 0 0 0 0 0 1 1 1 1 1
let index = 0
let worst = 1
let return_offset_ps = 0
let return_stopped_high = 0
foreach name restart_early80 restart_early40 restart_early20 restart_late08 restart_late18 restart_late60 high_restart_early60 high_restart_early40 high_restart_early20 high_restart_late00 high_restart_late40
  let takeover = -1
  meas tran takeover when v(x{$name}.en_pll)=$&threshold rise=1 td=1.5n
  let above = v(out_$name) gt threshold
  let count = length(above)
  let edges = floor(mean(abs(above[1,count-1] - above[0,count-2])) * (count - 1) + 0.5)
  let own = 1
  let found = 0
  let k = 1
  meas tran edge_a when v(out_$name)=$&threshold cross=1
  while k < edges
    let k = k + 1
    meas tran edge_b when v(out_$name)=$&threshold cross=$&k
    if edge_a gt start
      if edge_a lt takeover
        let found = 1
        if edge_b - edge_a lt own
          let own = edge_b - edge_a
        end
      end
    end
    let edge_a = edge_b
  end
  if found lt 1
    let own = 0
  end
  let own_ps = own * 1e12
  let takeover_ps = takeover * 1e12
  echo takeover_ps_$name = $&takeover_ps
  echo return_pulse_ps_$name = $&own_ps
  if own lt shortest
    let shortest = own
  end
  if own lt worst
    let worst = own
    let return_offset_ps = return_offsets[index]
    let return_stopped_high = return_from_high[index]
  end
  let index = index + 1
end
let return_pulse_ps = worst * 1e12
echo return_pulse_ps = $&return_pulse_ps
echo return_offset_ps = $&return_offset_ps
echo return_stopped_high = $&return_stopped_high

let min_pulse_ps = shortest * 1e12
let min_pulse_pct = shortest * 4.5e9 * 100
echo min_pulse_ps = $&min_pulse_ps
echo min_pulse_pct = $&min_pulse_pct

* power with the ring selected and the reference stopped, and the buffer into 20 fF
meas tran mux_current avg i(vdd_mux) from=2.5n to=5.8n
meas tran buffer_current avg i(vdd_buffer) from=1n to=5.8n
let mux_power_uw = -mux_current * v(vdd)[0] * 1e6
let buffer_power_uw = -buffer_current * v(vdd)[0] * 1e6
echo mux_power_uw = $&mux_power_uw
echo buffer_power_uw = $&buffer_power_uw
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8
meas tran buffer_rise trig v(tree) val=$&low rise=10 targ v(tree) val=$&high rise=10
meas tran buffer_fall trig v(tree) val=$&high fall=10 targ v(tree) val=$&low fall=10
meas tran buffer_high trig v(tree) val=$&threshold rise=10 targ v(tree) val=$&threshold fall=10
let buffer_rise_ps = buffer_rise * 1e12
let buffer_fall_ps = buffer_fall * 1e12
let buffer_duty_pct = buffer_high * 4.5e9 * 100
echo buffer_rise_ps = $&buffer_rise_ps
echo buffer_fall_ps = $&buffer_fall_ps
echo buffer_duty_pct = $&buffer_duty_pct

* the mux's own drive into its 20 fF, on the ring
meas tran mux_rise_start when v(out_dead_low)=$&low rise=1 td=3n
meas tran mux_rise_end when v(out_dead_low)=$&high rise=1 td=$&mux_rise_start
meas tran mux_fall_start when v(out_dead_low)=$&high fall=1 td=3n
meas tran mux_fall_end when v(out_dead_low)=$&low fall=1 td=$&mux_fall_start
meas tran mux_up when v(out_dead_low)=$&threshold rise=1 td=3n
meas tran mux_down when v(out_dead_low)=$&threshold fall=1 td=$&mux_up
let mux_rise = mux_rise_end - mux_rise_start
let mux_fall = mux_fall_end - mux_fall_start
let mux_high = mux_down - mux_up
let mux_rise_ps = mux_rise * 1e12
let mux_fall_ps = mux_fall * 1e12
let mux_duty_pct = mux_high * 4.5e9 * 100
echo mux_rise_ps = $&mux_rise_ps
echo mux_fall_ps = $&mux_fall_ps
echo mux_duty_pct = $&mux_duty_pct
.endc
.end
