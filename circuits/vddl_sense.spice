* vddl_sense: dead is pulled up on vdd while the oscillator runs without vddl, and clears clk and ready

.subckt vddl_sense vdd vss vddl vbp vbc dead clk ready

* We take one bias unit rather than a static pull-up, so the node costs
* nothing while the oscillator is off. With vddl absent and the oscillator
* off, the up-shifters hold their last state, and only a shifter that woke
* with en high starts the core, which lifts dead and clears en.

* one bias unit, as in the comparators, about 1 nA at code 16
xunit_main unit_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u
xunit_casc dead vbc unit_mid vdd sg13_hv_pmos w=1u l=2u

* A live vddl sinks the unit many times over, even at 1.08 V and ss cold.
xsense dead vddl vss vss sg13_hv_nmos w=0.5u l=2u

* clk and ready off
* A clk that was high when vddl fell is left floating at about 0.16 V, since
* its driver sits on vddl. Pull it down once dead rises. ready is the same.
xclk_off clk dead vss vss sg13_hv_nmos w=0.5u l=0.6u
xready_off ready dead vss vss sg13_hv_nmos w=0.5u l=0.6u

* wire loads
xw1 dead vss cparasitic c=10f
.ends vddl_sense
