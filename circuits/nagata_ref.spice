* nagata_ref: summed Nagata reference, sinks about 80 nA into iref

.subckt nagata_ref vdd vss en iref

* enable
* Full-swing gates, so 0.5 um PMOS and 0.6 um NMOS for the 3.3 V gate rating.
xinv_p enb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xinv_n enb en vss vss sg13_hv_nmos w=0.5u l=0.6u
xswitch top enb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xoff nin enb vss vss sg13_hv_nmos w=0.5u l=0.6u

* feed, 27 Mohm for 90 nA at 3.0 V
xrin top nin vss rhigh w=0.5u l=8400u

* input device, deep weak inversion at 90 nA
xm1 bottom nin vss vss sg13_hv_nmos w=4u l=1.5u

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
xout1 sum tap1 vss vss sg13_hv_nmos w=2.6u l=1.5u
xout2 sum tap2 vss vss sg13_hv_nmos w=3u l=1.5u
xout3 sum tap3 vss vss sg13_hv_nmos w=5u l=1.5u
xout4 sum bottom vss vss sg13_hv_nmos w=6u l=1.5u m=2

* cascode, weak inversion at 80 nA, holds sum near 0.4 V
xcas iref gate sum vss sg13_hv_nmos w=4u l=1u

* cascode bias, about 2 x 2.6 nA
* A small cell on tap2 feeds a PMOS mirror into two stacked diodes. Its
* current follows the reference, so gate does not move with vdd. The
* 0.5/5 PMOS are mirror units, and each 1/2 diode drops about 0.5 V.
xcell_bias bias tap2 vss vss sg13_hv_nmos w=0.3u l=1.5u
xbias_d bias bias vdd vdd sg13_hv_pmos w=0.5u l=5u
xbias_m gate bias vdd vdd sg13_hv_pmos w=0.5u l=5u
xstack_hi gate gate stack vss sg13_hv_nmos w=1u l=2u
xstack_lo stack stack vss vss sg13_hv_nmos w=1u l=2u

* wire loads
xw1 nin vss cparasitic c=5f
xw2 bottom vss cparasitic c=3f
xw3 sum vss cparasitic c=5f
xw4 gate vss cparasitic c=3f
xw5 bias vdd cparasitic c=2f
xw6 top vss cparasitic c=5f
xw7 tap2 vss cparasitic c=3f
xw8 tap3 vss cparasitic c=3f
.ends nagata_ref
