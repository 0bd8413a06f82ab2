* clk_load: the load that the benches put on clk, the clock inputs of four
* flip-flops and a wire
* A sg13g2_dfrbp_1 takes CLK into one inverter (XN2 and XP2, 0.74 and 1.12 um
* by 0.13 um), which is sg13g2_inv_1, and that inverter drives its second
* clock inverter (XN3 and XP3, the same sizes). So an inv_1 driving an inv_1
* presents a flip-flop's clock pin to clk, and the latches behind it, which
* only leak on vddl and add no load to clk, are left out.

.subckt clk_load clk vddl vss
x1a clkneg1 clk vddl vss sg13g2_inv_1
x1b clkpos1 clkneg1 vddl vss sg13g2_inv_1
x2a clkneg2 clk vddl vss sg13g2_inv_1
x2b clkpos2 clkneg2 vddl vss sg13g2_inv_1
x3a clkneg3 clk vddl vss sg13g2_inv_1
x3b clkpos3 clkneg3 vddl vss sg13g2_inv_1
x4a clkneg4 clk vddl vss sg13g2_inv_1
x4b clkpos4 clkneg4 vddl vss sg13g2_inv_1
xwire clk vss cparasitic c=20f
.ends clk_load
