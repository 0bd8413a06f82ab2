* up_shifter: vddl-level input to a vdd-level output of the same sense

.subckt up_shifter vdd vddl vss in out clear

* input inverse on vddl
xinv_p inb in vddl vddl sg13_hv_pmos w=1u l=0.5u
xinv_n inb in vss vss sg13_hv_nmos w=0.5u l=0.6u

* input pair
* At ss, -20 C and vddl = 1.08 V the pair has only about 0.3 V of overdrive,
* while the latch PMOS that it must overpower sees the whole of vdd (3.6 V).
* The pair drains swing to vdd, so L stays at 0.6 um.
xpair_set xb in vss vss sg13_hv_nmos w=2u l=0.6u
xpair_reset x inb vss vss sg13_hv_nmos w=2u l=0.6u

* latch load
* Long and narrow, so that the pair wins by a wide margin at the worst corner.
xload_x x xb vdd vdd sg13_hv_pmos w=0.3u l=10u
xload_xb xb x vdd vdd sg13_hv_pmos w=0.3u l=10u

* keepers
* With vddl absent both pair inputs sit at 0 V, and a latch of PMOS alone
* then leaves its low node floating, which drifted to 1.3 V and half-opened
* the output inverter. The keepers hold both nodes at the rails.
xkeep_x x xb vss vss sg13_hv_nmos w=0.3u l=2u
xkeep_xb xb x vss vss sg13_hv_nmos w=0.3u l=2u

* clear, driven from vdd while vddl is absent
* Long, so that the sense's hold trips on a rising clear before any shifter
* flips.
xclear x clear vss vss sg13_hv_nmos w=0.5u l=2u

* output driver
xout_p out xb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xout_n out xb vss vss sg13_hv_nmos w=0.5u l=0.6u

* wire loads
xw1 inb vss cparasitic c=1f
xw2 x vss cparasitic c=2f
xw3 xb vss cparasitic c=2f
xw4 out vss cparasitic c=2f
.ends up_shifter
