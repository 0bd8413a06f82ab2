* trim_mirror: cascoded PMOS mirror with a 4-bit diode-side trim and an MSB on the outputs
* Unit: main 1/10 at vbp under a 1/2 cascode at vbc, about 1 nA at mid code.
* 1/10 gives about 4% current sigma per unit at 1 nA, half that of 0.5/5.
* A group is one kit device with m set to its unit count. Its cascode gate is
* pulled to vdd to switch it off, so no switch sits in the current path.

.subckt trim_mirror vdd vss en trim0 trim1 trim2 trim3 trim4 vbp vbc vbcm icha ichb

* diode side, base of 59 units
* The reference current enters vbp, which is both the cascode drains of the
* diode side and the gate line. The base sets the top step of each half (2/59).
xmb0 db0 vbp vdd vdd sg13_hv_pmos w=1u l=10u m=59
xcb0 vbp vbc db0 vdd sg13_hv_pmos w=1u l=2u m=59

* trim groups, 2 to 16 units, on while their bit is low
xm1 d1 vbp vdd vdd sg13_hv_pmos w=1u l=10u m=2
xc1 vbp g1 d1 vdd sg13_hv_pmos w=1u l=2u m=2
xs1 trim0 g1 vbc vdd vss trim_switch

xm2 d2 vbp vdd vdd sg13_hv_pmos w=1u l=10u m=4
xc2 vbp g2 d2 vdd sg13_hv_pmos w=1u l=2u m=4
xs2 trim1 g2 vbc vdd vss trim_switch

xm3 d3 vbp vdd vdd sg13_hv_pmos w=1u l=10u m=8
xc3 vbp g3 d3 vdd sg13_hv_pmos w=1u l=2u m=8
xs3 trim2 g3 vbc vdd vss trim_switch

xm4 d4 vbp vdd vdd sg13_hv_pmos w=1u l=10u m=16
xc4 vbp g4 d4 vdd sg13_hv_pmos w=1u l=2u m=16
xs4 trim3 g4 vbc vdd vss trim_switch

* charging outputs, 28 units each plus 15 on vbcm
* 43/28 puts the step from code 15 to 16 near 1.8%, inside the steps of a
* half, and 43 units give about 33 kHz at code 16.
xma da vbp vdd vdd sg13_hv_pmos w=1u l=10u m=28
xca icha vbc da vdd sg13_hv_pmos w=1u l=2u m=28
xmam dam vbp vdd vdd sg13_hv_pmos w=1u l=10u m=15
xcam icha vbcm dam vdd sg13_hv_pmos w=1u l=2u m=15

xmc dc vbp vdd vdd sg13_hv_pmos w=1u l=10u m=28
xcc ichb vbc dc vdd sg13_hv_pmos w=1u l=2u m=28
xmcm dcm vbp vdd vdd sg13_hv_pmos w=1u l=10u m=15
xccm ichb vbcm dcm vdd sg13_hv_pmos w=1u l=2u m=15

* cascode bias
* Eight units into an NMOS mirror, which pulls the same current through a
* 1/20 PMOS diode. At 80 times the current density of a cascode, its Vsg
* leaves about 0.15 V of Vsd on the main devices (0.13 V at ss, -20 C).
xmq dq vbp vdd vdd sg13_hv_pmos w=1u l=10u m=8
xnq dq dq vss vss sg13_hv_nmos w=1u l=20u
xnr vbc dq vss vss sg13_hv_nmos w=1u l=20u
xpd vbc vbc vdd vdd sg13_hv_pmos w=1u l=20u

* bias line decoupling
* The comparators' second stages kick vbp and vbc at every edge, and both
* lines are driven from nA-level diodes, so each gets 0.5 pF to vdd.
xdp vbp vdd cap_cmim w=18.3u l=18.3u
xdc vbc vdd cap_cmim w=18.3u l=18.3u

* MSB bias line, at vbc while trim4 is high and at vdd while it is low
xmsb_p trim4b trim4 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xmsb_n trim4b trim4 vss vss sg13_hv_nmos w=0.5u l=0.6u
xsm trim4b vbcm vbc vdd vss trim_switch

* disable: gates to vdd
xpe vbp en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xpf vbc en vdd vdd sg13_hv_pmos w=0.5u l=0.5u

.ends trim_mirror

* trim_switch: cascode gate to vbc while bit is low, to vdd while it is high
.subckt trim_switch bit gate vbc vdd vss
xpon gate bit vbc vdd sg13_hv_pmos w=0.5u l=0.5u
xpoff gate bitb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xinp bitb bit vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xinn bitb bit vss vss sg13_hv_nmos w=0.5u l=0.6u
.ends trim_switch
