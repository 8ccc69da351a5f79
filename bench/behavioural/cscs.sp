* CSCS stand-in: one charge packet between osc and oscb on every flip of inj_p/inj_n

* The packet flows from the higher node to the lower one and fades once they meet,
* as the charge on CCS does. Its shape is the current of a 2 ps RC that follows the flip,
* which keeps every packet at exactly inj_charge under trapezoidal integration. The
* rounded abs() keeps Newton from chattering while flip and follow sit together.
.subckt cscs vdd vss osc oscb inj_p inj_n
Bflip flip 0 V=clip(0.5+2.5*v(inj_p,inj_n)/vdd)
Rfollow flip follow 2
Cfollow follow 0 1p
Bpacket osc oscb I=inj_charge*(sqrt(v(flip,follow)*v(flip,follow)+1e-8)-1e-4)/2p*max(-1,min(1,v(osc,oscb)/inj_vsat))
.ends
