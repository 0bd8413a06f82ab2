* vddl_sense: dead is pulled up on vdd while the oscillator runs without vddl, and clears clk and ready

.subckt vddl_sense vdd vss vddl vbp vbc dead clk ready

* We take one bias unit rather than a static pull-up, so the node costs
* nothing while the oscillator is off. With vddl absent and the oscillator
* off, the up-shifters hold their last state, and only a shifter that woke
* with en high starts the core, which lifts dead and clears en.

* one bias unit, as in the comparators, about 1 nA at code 16
xunit_main unit_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u
xunit_casc dead vbc unit_mid vdd sg13_hv_pmos w=1u l=2u

* A live vddl sinks the unit many times over, and overpowers the hold below
* at 1.08 V, ss cold and 3.6 V.
xsense dead vddl vss vss sg13_hv_nmos w=2u l=0.6u

* hold
* The unit stops as soon as en is cleared, which left dead at about 0.8 V
* (ss, -20 C). A shifter held high then fought its half-on clear with 1.2 uA.
* Once dead passes a threshold just above the NMOS threshold it is held at
* vdd until vddl returns, so every shifter is cleared hard.
xhold_inv_p deadb dead vdd vdd sg13_hv_pmos w=0.3u l=20u
xhold_inv_n deadb dead vss vss sg13_hv_nmos w=4u l=0.5u
xhold_keep dead deadb vdd vdd sg13_hv_pmos w=0.3u l=40u

* clk and ready off
* A clk that was high when vddl fell is left floating at about 0.16 V, since
* its driver sits on vddl. Pull it down once dead rises. ready is the same.
xclk_off clk dead vss vss sg13_hv_nmos w=0.5u l=0.6u
xready_off ready dead vss vss sg13_hv_nmos w=0.5u l=0.6u

* wire loads
xw1 dead vss cparasitic c=10f
xw2 deadb vss cparasitic c=2f
.ends vddl_sense
