# Design notes

Each failure met while building the circuit, with its cause and the fix. Every figure is from the schematic. A figure that names a bench comes from that testbench in benches/. The others come from block testbenches that were run while designing and are not kept in the repository.

## Nagata reference

**Supply flatness of one cell.** A single cell fed through 26 Mohm of rhigh changes by 9 to 12% from 2.2 to 3.6 V at every length and corner, because the feed current changes by a factor of 1.9 and one peak is flat over only part of that. Four cells on staggered taps of one ladder, with taps and widths fitted together at tt, ss and ff, bring the change to 0.2 to 0.5%.

**Cascode bias.** A diode stack fed straight from rhigh needs about 200 Mohm for 10 nA. A small Nagata cell on tap 2 drives a PMOS mirror into two stacked diodes instead, for about 5 nA, and its current follows the reference so the cascode gate does not follow vdd.

**Temperature, rhigh ladder.** The flat sum follows n VT over the ladder resistance, so rhigh's negative temperature coefficient doubled the rise to +74% from -20 to 70 C. The ladder is now rppd, which gives +38%. This is still far outside the drift limit and is open.

**Temperature, short outputs.** Output devices shorter than M1 have a temperature-fixed point, but it comes from the threshold difference against M1, which grows with temperature and moves with the corners (weight 1.3 to 5.6 over the corners at 0.45 um). These were rejected.

**Temperature, matched cells in moderate inversion.** With M1 and the outputs both 0.3/10, the threshold cancels between them, and a sum that is flat over supply still rose by 26 to 37% from -20 to 70 C. Dropped.

**Temperature, threshold branch.** A second branch now cancels the rise. A 0.3/10 NMOS follower, biased from the cascode's diode stack, leaves about 0.27 V across 4.5 Mohm of rhigh, and that current falls as temperature rises. The Nagata sum is scaled down to about 38% of iref, so the two slopes cancel. At code 16 and 3.0 V the charging current now moves by 1.2% from -20 to 70 C at tt, 2.6% at ss and 3.1% at ff (schematic, ref_temp bench), and the supply change stays under 1% at every corner (ref_supply bench). The follower carries one threshold, so the current follows the MOS corner more than before. With the lock's corners, where the resistor corner acts the other way, it is 35.1, 37.9 and 41.8 nA at ss, tt and ff at 27 C (ref_temp), which the trim covers. The cascode bias now comes from replica cells at L = 10 um on the same taps, so the stack current is flat over supply.

**Output widths below 1.65 um.** Scaling the output widths to 0.9 to 2 um made the sum rise 3.9% over supply, through the narrow-width term of the threshold. Scaling through M1's width instead keeps the outputs at 1.65 um or more. Widening every device three times for matching moved the peaks and broke the supply flatness (3%), so the sizes stay as fitted.

## Trim mirror

**Trim switch on the wrong rail.** The inverters of the trim switches had their NMOS sources on vdd, so an off group's cascode gate sat at 2.9 V instead of vdd. The switch cell's vss port now goes to vss.

**Bias lines kicked by the comparators.** vbp and vbc are driven from nA-level diodes, and every edge of a comparator's second stage couples into them. Each line now has 0.5 pF of cap_cmim to vdd.

**Link between iref and vbp.** A one-square rsil resistor joined the reference input to the gate line, so that the mirror could have both ports. It carried nA across nV, the resistor model warned of current density on every Newton step, and the operating point at -20 C failed. The reference current now enters vbp directly, and the mirror has no iref port.

**Operating point.** At nA levels the operating point of the mirror needs gmin stepping, which cost about 2 s for each point of a DC sweep. With gmin at 1e-15 S and abstol at 1e-14 A the sweep runs in seconds.

## Comparator and latch

**Delay that does not scale.** With a plain mirror load the first-stage output fell to vss between crossings and had to climb about 0.6 V to the gain device's threshold, which moves with ln(Ich). That left about 100 ns of delay that did not scale with the charging current. A clamp now holds the node about 150 mV under the threshold, from replica diodes on four bias units, and the fixed part is about 20 ns.

**Latch crowbar.** Falling edges of 100 to 200 ns into the NAND latch cost about 1.4 pC per edge (80 nA at tt). The gain device is now cascoded, which brings the edge to about 60 ns, and the latch's input NMOS are 0.3/3, so the latch draws 17 nA at tt.

## Testbenches and ngspice

**Timestep too small at latch edges.** The whole oscillator with four sg13g2_dfrbp_1 clock pins on clk stopped with 'timestep too small' at a random latch edge, naming a quiet node (en, trim0 or vdd). Without the flip-flops, or with other loads, it ran. Smaller gmin and abstol alone did not help. With trtol=1 it runs at every corner, at about twice the run time, and the benches feed both supplies through 10 ohm with 100 pF on chip.

**Operating point at -20 C.** With en low almost every node is set by leakage, and the operating point at ss, 2.2 V and -20 C failed all its stepping methods. More iterations for the operating point and its source stepping (itl1 and itl6 at 500) let dynamic gmin stepping finish.

**Operating point of the disabled oscillator.** Drift points often stopped in the operating point, where every node reads NaN after gmin and source stepping fail. With en low, the comparators' bias is off and most of their nodes are set by leakage alone, and the runs passed without the comparators or with an ideal current in place of the Nagata reference. Two changes fixed it. The osc bench (and the drift runs made from it) now starts with en high and solves the operating point with the latch and both capacitors held at 0 V by .ic, which gives the same steady frequency to five digits. The latch also pulls set_n and reset_n high while en is low, so the comparator outputs are defined when disabled. The settle bench still starts disabled and converges at every corner. The drift bench keeps a short list of other Newton and time-step settings (noopiter, a smaller vntol, a 50 ns step limit) for a run that still fails, and prints which run needed one.

**Measurement window at ss.** The osc bench measured eight periods from 1.0 ms in a 1.35 ms run, which is too short at ss (20.6 kHz). The run is now 1.5 ms.

**Deck must use the supply parameter.** signoff refuses a deck that never uses {vdd}. The fed sweep of the cell study now starts from {vdd}.

**alterparam and reset.** In a .control loop, `reset` after `alterparam` sets the temperature back to its default. Set `option temp` after each `reset`.

**ngspice control language.** `$tag.txt` is read as a variable named tag.txt, so write `{$tag}.txt`. List words such as 0p45 are read as numbers, so labels start with a letter. `meas` in a .control block prints its own `name = value` line.
