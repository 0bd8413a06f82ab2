* nagata_ref: summed Nagata reference with a VEB branch, sinks about 90 nA into iref

.subckt nagata_ref vdd vss en iref

* enable
* Full-swing gates, so 0.5 um PMOS and 0.6 um NMOS for the 3.3 V gate rating.
xinv_p enb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xinv_n enb en vss vss sg13_hv_nmos w=0.5u l=0.6u
xswitch top enb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xoff nin enb vss vss sg13_hv_nmos w=0.5u l=0.6u
* With en low the bias mirror still leaks into the stack, which then holds
* the follower on, and the VEB branch drew about 25 nA. stack2 is pulled down.
xoff_stack stack2 enb vss vss sg13_hv_nmos w=0.5u l=0.6u

* feed, 27 Mohm for 90 nA at 3.0 V
* One bent PCell of 172 legs for the fitted 8400 um.
xrin top nin vss rhigh w=0.5u l=48.16u b=171

* input device
* 14/3 um for matching, since its threshold moves every cell of the sum.
xm1 bottom nin vss vss sg13_hv_nmos w=14u l=3u

* ladder, 1.6 Mohm of rppd in all
* Tap positions, output widths and the branch were fitted together for a flat
* sum from 2.2 to 3.6 V and -20 to 70 C at every corner, and with rppd/rhigh
* at 0.76 and 1.31 of typical, since the tap drops follow that ratio. Change
* them only as a set (scripts/fit_reference.py). The ladder is rppd because the sum follows n VT over the ladder
* resistance, and rhigh's falling resistance would double its temperature rise.
* Each part is one bent PCell, l per leg, for the fitted 336, 474, 1241 and
* 1218 um.
xr1 nin tap1 vss rppd w=0.5u l=83.45u b=3
xr2 tap1 tap2 vss rppd w=0.5u l=78.39u b=5
xr3 tap2 tap3 vss rppd w=0.5u l=102.75u b=11
xr4 tap3 bottom vss rppd w=0.5u l=100.83u b=11

* output cells, same length as M1 so the corners do not move their weights
* The sum rises about 32% from -20 to 70 C and carries about 57% of iref.
xout1 sum tap1 vss vss sg13_hv_nmos w=6.33u l=3u
xout2 sum tap2 vss vss sg13_hv_nmos w=6.92u l=3u
xout3 sum tap3 vss vss sg13_hv_nmos w=11.12u l=3u
xout4 sum bottom vss vss sg13_hv_nmos w=14.72u l=3u
xout5 sum bottom vss vss sg13_hv_nmos w=14.72u l=3u

* cascode, holds sum near 0.5 V
xcas iref stack2 sum vss sg13_hv_nmos w=4u l=1u

* supply step compensation, about 0.31 pF
* A vdd step couples into vbp, the bias node and stack2, and the charge that
* they need reaches iref and is copied into the ramps, about 1% of a period
* per 0.1 V. This capacitor takes the same charge out of the cascode's
* current in the same step. The charge to cancel grows from ss to ff, and
* 0.31 pF sits between the best values at ss (0.25 pF) and ff (0.37 pF).
xcomp sum vdd cap_cmim w=14.4u l=14.4u

* replica cells, about 6 nA
* A scaled copy of the sum on the same taps, so the stack current is flat
* over supply. L = 10 um keeps the drain effect small at vdd - 0.7 V.
xrep1 bias tap1 vss vss sg13_hv_nmos w=0.85u l=10u
xrep2 bias tap2 vss vss sg13_hv_nmos w=1u l=10u
xrep3 bias tap3 vss vss sg13_hv_nmos w=1.65u l=10u
xrep4 bias bottom vss vss sg13_hv_nmos w=2u l=10u
xrep5 bias bottom vss vss sg13_hv_nmos w=2u l=10u

* bias mirror and stack
* stack2 is one VEB and one gate-source drop (about 1.1 V at 27 C). It biases
* the cascode and the follower.
xbias_d bias bias vdd vdd sg13_hv_pmos w=0.5u l=10u
xbias_m stack2 bias vdd vdd sg13_hv_pmos w=0.5u l=10u
xstack2 stack2 stack2 stack1 vss sg13_hv_nmos w=4u l=10u
xpnp vss vss stack1 pnpMPA a=2p p=6u

* VEB branch, about 40 nA
* The follower runs at about 25 times the current density of the stack
* diode, so its source sits near VEB less a few VT and no threshold is left in
* the drop (about 0.5 V). The drop falls with temperature, and over rppd the
* branch falls about 45% from -20 to 70 C, which cancels the rise of the sum.
* The resistor is rppd like the ladder, so both parts follow the same resistor
* corner and the balance holds at every corner. Its length against the output
* widths sets the temperature slope, so trim both together.
xfol iref stack2 source vss sg13_hv_nmos w=1u l=10u
* Two bent PCells of 106 legs, 10965 um each of the fitted 21930 um.
xrb1 source branch vss rppd w=0.5u l=102.72u b=105
xrb2 branch vss vss rppd w=0.5u l=102.72u b=105

.ends nagata_ref
