* comparator: PMOS-input two-stage, out falls when inn rises past inp

.subckt comparator vdd vss vbp vbc vbcm inp inn out

* tail, 25 mirror units plus 13 on vbcm
* Bias units are the mirror's 1/10 under a 1/2 cascode. The tail, the floor
* branch and the second-stage load split across the MSB about as a charging
* output does (38/25 and 4/3 against 43/28), so the delay keeps scaling with
* 1/Ich on both sides of code 16. Whole units allow no closer split.
xtail_main tail_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u m=25
xtail_casc tail vbc tail_mid vdd sg13_hv_pmos w=1u l=2u m=25
xtail_msb_main tail_msb_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u m=13
xtail_msb_casc tail vbcm tail_msb_mid vdd sg13_hv_pmos w=1u l=2u m=13

* input pair in its own well
xpair_p stage1 inp tail tail sg13_hv_pmos w=30u l=1.2u ng=6
xpair_n mirror inn tail tail sg13_hv_pmos w=30u l=1.2u ng=6

* first-stage load
xload_d mirror mirror vss vss sg13_hv_nmos w=10u l=4u
xload_o stage1 mirror vss vss sg13_hv_nmos w=10u l=4u

* stage1 floor
* While the ramp is below inp, the clamp holds stage1 about 150 mV under the
* threshold of the gain device instead of letting it fall to vss. Both levels
* follow the bias current, so the swing left at a crossing stays the same and
* the delay keeps scaling with 1/Ich. The clamp current is taken from the tail
* and has died out by the crossing, so it moves neither the offset nor the
* supply current. Only the four-unit bias branch (three and one on vbcm) is extra.
xclamp tail floor stage1 vss sg13_hv_nmos w=0.5u l=1u
xfloor_main floor_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u m=3
xfloor_casc floor vbc floor_mid vdd sg13_hv_pmos w=1u l=2u m=3
xfloor_msb_main floor_msb_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u
xfloor_msb_casc floor vbcm floor_msb_mid vdd sg13_hv_pmos w=1u l=2u
xfloor_top floor floor floor_low vss sg13_hv_nmos w=4u l=1u
xfloor_bottom floor_low floor_low vss vss sg13_hv_nmos w=3u l=0.45u

* second stage
* The cascode keeps the swing of out off stage1, which would otherwise slow
* the falling edge and leave the latch inputs near mid-supply for longer.
xgain gain_drain stage1 vss vss sg13_hv_nmos w=3u l=0.45u
xgain_casc out floor gain_drain vss sg13_hv_nmos w=3u l=0.45u
xout_main out_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u m=25
xout_casc out vbc out_mid vdd sg13_hv_pmos w=1u l=2u m=25
xout_msb_main out_msb_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u m=13
xout_msb_casc out vbcm out_msb_mid vdd sg13_hv_pmos w=1u l=2u m=13

* wire loads
xw1 tail vss cparasitic c=3f
xw2 mirror vss cparasitic c=2f
xw3 stage1 vss cparasitic c=2f
xw4 floor vss cparasitic c=2f
xw5 gain_drain vss cparasitic c=1f
xw6 out vss cparasitic c=3f
.ends comparator
