* Logic stand-in for the loop decks: TRACK only, FTL and a first-order modulator

* It shows the preset codes from time zero and enters TRACK on the third fb_clk edge after
* rst_n rises, as the RTL does with start_track high; injection and align start there.
* The PI filter, ACQUIRE, TRIM, the PFD inputs and ref_clk are left out, and the modulator is first
* order where the RTL has a MASH 1-1. state reads 0 (START) or 4 (TRACK).
.param logic_kf=0.0625 logic_delay=50p

.subckt datum_inject_logic vdd vss fb_clk ref_clk rst_n early dec late ahead start_track nsel[1] nsel[0] preset_band[4]
+ preset_band[3] preset_band[2] preset_band[1] preset_band[0] preset_fine[7] preset_fine[6]
+ preset_fine[5] preset_fine[4] preset_fine[3] preset_fine[2] preset_fine[1] preset_fine[0]
+ preset_trim[7] preset_trim[6] preset_trim[5] preset_trim[4] preset_trim[3] preset_trim[2]
+ preset_trim[1] preset_trim[0] band[4] band[3] band[2] band[1] band[0] fine[7] fine[6] fine[5]
+ fine[4] fine[3] fine[2] fine[1] fine[0] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1]
+ trim[0] dither[2] dither[1] dither[0] inj_en align mode_trim state[2] state[1] state[0]
Eclock clock 0 fb_clk 0 {1/vdd}
Xgates clock open_low open_high bhv_clock
Eresetting resetting one rst_n 0 {-1/vdd}
Vone one 0 1
Etracking tracking 0 start_track 0 {1/vdd}
Edecision decision 0 dec 0 {1/vdd}
Bpreset_fine preset_fine 0 V=(128*v(preset_fine[7])+64*v(preset_fine[6])+32*v(preset_fine[5])
+ +16*v(preset_fine[4])+8*v(preset_fine[3])+4*v(preset_fine[2])+2*v(preset_fine[1])+v(preset_fine[0]))/vdd

* Start-up: three edges after reset, as the synchroniser and START take in the RTL
Bstage_next stage_next 0 V=(v(resetting) > 0.5) ? 0 : min(floor(v(stage)+1.5),3)
Xstage open_low open_high stage_next stage bhv_flop
Bactive active 0 V=clip(0.5+20*(v(stage)-2.5))*v(tracking)

* Frame control: align toggles on every fb_clk edge in TRACK
Bframing_next framing_next 0 V=(v(active) < 0.5) ? 0 : clip(0.5+20*(0.5-v(framing)))
Xframing open_low open_high framing_next framing bhv_flop
Xlag framing framing_late bhv_delay delay={max(logic_delay-10p,1p)}
Xdrive_align framing_late align vdd vss bhv_drive

* Decisions are taken where align rises; the first one after reset is dropped
Bsamples_next samples_next 0 V=(v(active) < 0.5) ? 0 : min(floor(v(samples)+1.5-v(framing)),2)
Xsamples open_low open_high samples_next samples bhv_flop
Btaken taken 0 V=(v(samples) > 0.5)*(1-v(framing))

* FTL accumulator, kept as its distance from preset_fine so that every register starts
* from zero and no clock edge is needed during reset. dec = 1 means the free ring is fast.
Bdrift_next drift_next 0 V=(v(resetting) > 0.5) ? 0
+ : min(max(v(preset_fine)+v(drift)+v(taken)*logic_kf*(1-2*v(decision)),1),253)-v(preset_fine)
Xdrift open_low open_high drift_next drift bhv_flop

* First-order modulator. Every value here is a multiple of 1/16, so the 1/64 guard
* keeps floor() away from the registers' last-digit settling.
Bresidue_next residue_next 0 V=(v(resetting) > 0.5) ? 0
+ : v(drift)+v(residue)-floor(v(drift)+v(residue)+1/64)
Xresidue open_low open_high residue_next residue bhv_flop
Bcode code 0 V=floor(v(preset_fine)+0.5)+floor(v(drift)+v(residue)+1/64)

* Fine bits
Bfine7 fine_bit7 0 V=floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256)
Xdrive_fine7 fine_bit7 fine[7] vdd vss bhv_drive
Bfine6 fine_bit6 0 V=floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128)
Xdrive_fine6 fine_bit6 fine[6] vdd vss bhv_drive
Bfine5 fine_bit5 0 V=floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64)
Xdrive_fine5 fine_bit5 fine[5] vdd vss bhv_drive
Bfine4 fine_bit4 0 V=floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32)
Xdrive_fine4 fine_bit4 fine[4] vdd vss bhv_drive
Bfine3 fine_bit3 0 V=floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16)
Xdrive_fine3 fine_bit3 fine[3] vdd vss bhv_drive
Bfine2 fine_bit2 0 V=floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8)
Xdrive_fine2 fine_bit2 fine[2] vdd vss bhv_drive
Bfine1 fine_bit1 0 V=floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4)
Xdrive_fine1 fine_bit1 fine[1] vdd vss bhv_drive
Bfine0 fine_bit0 0 V=floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2)
Xdrive_fine0 fine_bit0 fine[0] vdd vss bhv_drive

* Band and trim follow their presets; the other outputs are static
Eband4 band[4] vss preset_band[4] 0 1
Eband3 band[3] vss preset_band[3] 0 1
Eband2 band[2] vss preset_band[2] 0 1
Eband1 band[1] vss preset_band[1] 0 1
Eband0 band[0] vss preset_band[0] 0 1
Etrim7 trim[7] vss preset_trim[7] 0 1
Etrim6 trim[6] vss preset_trim[6] 0 1
Etrim5 trim[5] vss preset_trim[5] 0 1
Etrim4 trim[4] vss preset_trim[4] 0 1
Etrim3 trim[3] vss preset_trim[3] 0 1
Etrim2 trim[2] vss preset_trim[2] 0 1
Etrim1 trim[1] vss preset_trim[1] 0 1
Etrim0 trim[0] vss preset_trim[0] 0 1

Vdither2 dither[2] vss 0
Vdither1 dither[1] vss 0
Vdither0 dither[0] vss 0
Xdrive_inj_en active inj_en vdd vss bhv_drive
Vmode_trim mode_trim vss 0
Xdrive_state2 active state[2] vdd vss bhv_drive
Vstate1 state[1] vss 0
Vstate0 state[0] vss 0
.ends
