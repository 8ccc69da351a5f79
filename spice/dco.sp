* DCO: bias, band and fine DACs feeding the starved ring through vring

.subckt dco vdd vss band[4] band[3] band[2] band[1] band[0]
+ fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] p1 n1 p2 n2 vring
xbias vdd vss vbias drive dco_bias

* the band legs hang on the fine DAC's follower and mirror
xband vss band[4] band[3] band[2] band[1] band[0] legs dco_band_dac
xfine vdd vss drive fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] legs vring dco_fine_dac
xring vring vss p1 n1 p2 n2 dco_ring
.ends dco
