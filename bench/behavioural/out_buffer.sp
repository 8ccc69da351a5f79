* Output buffer stand-in

.param out_delay=25p

.subckt out_buffer vdd vss in out
Elevel level 0 in 0 {1/vdd}
Xlag level late bhv_delay delay={max(out_delay-5p,1p)}
Xdrive late out vdd vss bhv_drive
.ends
