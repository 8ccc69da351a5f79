* Building blocks shared by the behavioural stand-ins

* Internal signals are plain numbers on their own nodes (0/1 for logic, integers for counts).
* Steps are clipped ramps rather than tanh because B-source evaluation sets the run time.
* A deck includes this file once, ahead of the stand-ins. Inputs are read against the
* parameter vdd with vss at ground, which keeps the expressions short.

* Charge of one injection flip, shared by the cscs and dco stand-ins, and the differential
* voltage over which a packet fades as the ring nodes meet
.param inj_charge=10f inj_vsat=20m

.func soft_step(x) {0.5*(1+tanh(x))}
.func clip(x) {max(0,min(1,x))}
.func logic_level(x) {clip(0.5+25*(x/vdd-0.5))}

* Gates of one clock domain, shared by its registers. clk_level runs 0..1; the master side
* is open below 0.35 and the slave side above 0.65, so the two never track at once.
.subckt bhv_clock clk_level open_low open_high
Blow open_low 0 V=clip(0.5+25*(0.35-v(clk_level)))
Bhigh open_high 0 V=clip(0.5+25*(v(clk_level)-0.65))
.ends

* Rising-edge master-slave register for a real-valued d. Every transition of q is the same
* exponential with tau, which keeps widths taken from these outputs exact.
.subckt bhv_flop open_low open_high d q params: init=0 tau=3p
Bmaster 0 master I={1p/tau}*(v(d)-v(master))*v(open_low)
Cmaster master 0 1p
Rmaster master held 1e12
Bslave 0 q I={1p/tau}*(v(master)-v(q))*v(open_high)
Cslave q 0 1p
Rslave q held 1e12
Vheld held 0 {init}
.ends

* The same register with its own gates, for a clock that drives one register only
.subckt bhv_flop_clk clk_level d q params: init=0 tau=3p
Bmaster 0 master I={1p/tau}*(v(d)-v(master))*clip(0.5+25*(0.35-v(clk_level)))
Cmaster master 0 1p
Rmaster master held 1e12
Bslave 0 q I={1p/tau}*(v(master)-v(q))*clip(0.5+25*(v(clk_level)-0.65))
Cslave q 0 1p
Rslave q held 1e12
Vheld held 0 {init}
.ends

* Fixed lag for a 0/1 signal, squared up again afterwards
.subckt bhv_delay x y params: delay=10p
Rlag x lag {delay/0.6931/1p}
Clag lag 0 1p
Bsquare y 0 V=clip(0.5+20*(v(lag)-0.5))
.ends

* 0/1 signal to a 0..vdd output with a 10-90% edge of about 15 ps
.subckt bhv_drive x out vdd vss params: edge=15p
Rramp x ramp {edge/2.2/1p}
Cramp ramp 0 1p
Eout out vss ramp 0 {vdd}
.ends
