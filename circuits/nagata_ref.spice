* nagata_ref: summed Nagata reference with a threshold branch, sinks about 80 nA into iref

.subckt nagata_ref vdd vss en iref

* enable
* Full-swing gates, so 0.5 um PMOS and 0.6 um NMOS for the 3.3 V gate rating.
xinv_p enb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xinv_n enb en vss vss sg13_hv_nmos w=0.5u l=0.6u
xswitch top enb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xoff nin enb vss vss sg13_hv_nmos w=0.5u l=0.6u

* feed, 27 Mohm for 90 nA at 3.0 V
xrin top nin vss rhigh w=0.5u l=8400u

* input device
* 7 um wide so that outputs of 1.65 um and more give about 30 nA. Narrower
* outputs shift their weights through the narrow-width threshold term.
xm1 bottom nin vss vss sg13_hv_nmos w=7u l=1.5u

* ladder, 1.6 Mohm of rppd in all
* Tap positions and output widths were fitted together for a flat sum from
* 2.2 to 3.6 V at tt, ss and ff. Change them only as a set.
* The ladder is rppd because the sum follows n VT over the ladder resistance,
* and rhigh's falling resistance would double the rise with temperature.
xr1 nin tap1 vss rppd w=0.5u l=344u
xr2 tap1 tap2 vss rppd w=0.5u l=445u
xr3 tap2 tap3 vss rppd w=0.5u l=1152u
xr4 tap3 bottom vss rppd w=0.5u l=1197u

* output cells, same length as M1 so the corners do not move their weights
* This sum rises with temperature (about +38% from -20 to 70 C) and carries
* 38% of iref at 27 C.
xout1 sum tap1 vss vss sg13_hv_nmos w=1.65u l=1.5u
xout2 sum tap2 vss vss sg13_hv_nmos w=1.9u l=1.5u
xout3 sum tap3 vss vss sg13_hv_nmos w=3.2u l=1.5u
xout4 sum bottom vss vss sg13_hv_nmos w=3.8u l=1.5u
xout5 sum bottom vss vss sg13_hv_nmos w=3.8u l=1.5u

* cascode, holds sum near 0.45 V
xcas iref stack2 sum vss sg13_hv_nmos w=4u l=1u

* replica cells, about 6 nA
* A scaled copy of the sum on the same taps, so the stack current is flat
* over supply. L = 10 um keeps the drain effect small at vdd - 0.7 V,
* and the widths are about three times the output share for that length.
xrep1 bias tap1 vss vss sg13_hv_nmos w=0.85u l=10u
xrep2 bias tap2 vss vss sg13_hv_nmos w=1u l=10u
xrep3 bias tap3 vss vss sg13_hv_nmos w=1.65u l=10u
xrep4 bias bottom vss vss sg13_hv_nmos w=2u l=10u
xrep5 bias bottom vss vss sg13_hv_nmos w=2u l=10u

* bias mirror and diode stack
* stack2 is two gate-source drops (about 1.1 V at 27 C). It biases the
* cascode and the threshold branch.
xbias_d bias bias vdd vdd sg13_hv_pmos w=0.5u l=10u
xbias_m stack2 bias vdd vdd sg13_hv_pmos w=0.5u l=10u
xstack2 stack2 stack2 stack1 vss sg13_hv_nmos w=1u l=2u
xstack1 stack1 stack1 vss vss sg13_hv_nmos w=1u l=2u

* threshold branch, about 49 nA
* The follower leaves two diode drops less its own Vgs (about 0.27 V)
* across its rhigh source resistor. That current falls by about 17% from -20 to 70 C and cancels the
* rise of the Nagata sum. Its weight against the sum sets the temperature
* slope, so trim both together. The follower drain sits on iref, since the
* 4.5 Mohm degeneration makes it a cascode of its own.
xfol iref stack2 source vss sg13_hv_nmos w=0.3u l=10u
xrc source vss vss rhigh w=0.5u l=1650u

* wire loads
xw1 nin vss cparasitic c=5f
xw2 bottom vss cparasitic c=3f
xw3 sum vss cparasitic c=5f
xw4 stack2 vss cparasitic c=3f
xw5 bias vdd cparasitic c=2f
xw6 top vss cparasitic c=5f
xw7 tap2 vss cparasitic c=3f
xw8 tap3 vss cparasitic c=3f
xw9 source vss cparasitic c=3f
.ends nagata_ref
