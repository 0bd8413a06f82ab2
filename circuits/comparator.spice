* comparator: PMOS-input two-stage, out falls when inn passes inp

.subckt comparator vdd vss vbp vbc inp inn out

* tail, 38 mirror units
xtail_main tail_mid vbp vdd vdd sg13_hv_pmos w=0.5u l=5u m=38
xtail_casc tail vbc tail_mid vdd sg13_hv_pmos w=0.5u l=1u m=38

* input pair in its own well
xpair_p stage1 inp tail tail sg13_hv_pmos w=6u l=3u
xpair_n mirror inn tail tail sg13_hv_pmos w=6u l=3u

* first-stage load
xload_d mirror mirror vss vss sg13_hv_nmos w=3u l=8u
xload_o stage1 mirror vss vss sg13_hv_nmos w=3u l=8u

* second stage
xgain out stage1 vss vss sg13_hv_nmos w=1u l=0.6u
xout_main out_mid vbp vdd vdd sg13_hv_pmos w=0.5u l=5u m=38
xout_casc out vbc out_mid vdd sg13_hv_pmos w=0.5u l=1u m=38

* wire loads
xw1 tail vss cparasitic c=3f
xw2 mirror vss cparasitic c=2f
xw3 stage1 vss cparasitic c=2f
xw4 out vss cparasitic c=3f
.ends comparator
