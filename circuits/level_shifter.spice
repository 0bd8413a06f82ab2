* level_shifter: vdd-level input to a vddl-level output of the same sense

.subckt level_shifter vdd vddl vss in out

* A high input only turns the PMOS off, because its source sits at vddl.
xinv_p mid in vddl vddl sg13_hv_pmos w=1u l=0.5u
xinv_n mid in vss vss sg13_hv_nmos w=0.5u l=0.6u

* output driver
xdrv_p out mid vddl vddl sg13_hv_pmos w=2u l=0.4u
xdrv_n out mid vss vss sg13_hv_nmos w=1u l=0.45u

* wire loads
xw1 mid vss cparasitic c=2f
xw2 out vss cparasitic c=5f
.ends level_shifter
