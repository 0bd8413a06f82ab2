# Design notes

Each failure met while building the circuit, with its cause and the fix. A figure is from the schematic unless its note says that the core was extracted or that it comes from the model. A figure that names a bench comes from that testbench in benches/. The others come from block testbenches that were run while designing and are not kept in the repository.

## Nagata reference

**Supply flatness of one cell.** A single cell fed through 26 Mohm of rhigh changes by 9 to 12% from 2.2 to 3.6 V at every length and corner, because the feed current changes by a factor of 1.9 and one peak is flat over only part of that. Four cells on staggered taps of one ladder, with taps and widths fitted together at tt, ss and ff, bring the change to 0.2 to 0.5%.

**Cascode bias.** A diode stack fed straight from rhigh needs about 200 Mohm for 10 nA. A small Nagata cell on tap 2 drives a PMOS mirror into two stacked diodes instead, for about 5 nA, and its current follows the reference so the cascode gate does not follow vdd.

**Temperature, rhigh ladder.** The flat sum follows n VT over the ladder resistance, so rhigh's negative temperature coefficient doubled the rise to +74% from -20 to 70 C. The ladder is now rppd, which gives +38%. The rest is cancelled by a second branch, below.

**Temperature, short outputs.** Output devices shorter than M1 have a temperature-fixed point, but it comes from the threshold difference against M1, which grows with temperature and moves with the corners (weight 1.3 to 5.6 over the corners at 0.45 um). These were rejected.

**Temperature, matched cells in moderate inversion.** With M1 and the outputs both 0.3/10, the threshold cancels between them, and a sum that is flat over supply still rose by 26 to 37% from -20 to 70 C. Dropped.

**Temperature, threshold branch.** A second branch cancelled the rise: a 0.3/10 NMOS follower on two stacked NMOS diodes left about 0.27 V across 4.5 Mohm of rhigh, and that current fell as temperature rose. It brought the charging current's change from -20 to 70 C to 1.2 to 3.1% at the corners (ref_temp), but the drop was one NMOS threshold, so the current followed the MOS corner by about 9%, and the locked corners paired that with a resistor corner that cancelled it. Where the corners cross, ss with bcs passives ran at 42.1 kHz and ff with wcs at 20.9 kHz at code 16, and after trim at ff the frequency fell monotonically from +2.2% to -3.5% over temperature. The branch was replaced.

**Temperature, VEB branch.** The bottom diode of the stack is now a pnpMPA, and the follower runs at about 25 times the current density of the NMOS diode above it, so its source sits at VEB less a few VT and no threshold is left in the drop (about 0.5 V). With the branch resistor in rhigh the balance tilted with the resistor corner, since the sum follows the rppd ladder (+/-10%) and the branch followed rhigh (+/-25%): a mix of 5.3 Mohm of rhigh and 5.6 Mohm of rppd left +1.5% at ss against -2.0% at ff from -20 to 70 C. With the branch resistor all rppd (22,000 um, about 11.7 Mohm) both parts follow one resistor corner, and the reference current changes by 0.25 to 0.41% from -20 to 70 C at every corner and crossing, and by under 0.35% from 2.2 to 3.6 V (reference alone, schematic, study decks not kept). The sum now carries about 57% of iref. The MOS corner has almost left the current: ss with wcs passives and ff with wcs give 82.7 and 82.2 nA, ff with bcs and ss with bcs 100.7 and 101.3 nA, against 90.8 nA at tt.

**Refit of the sum.** M1 went from 7/1.5 to 14/3 um for matching, and the outputs to L = 3 um with 1.35 times the width scaled for the new M1, which moved the supply flatness of the sum to 1.7 to 3%. The four tap resistances and four output widths were refitted together by a simplex search over the supply sweep at tt, ss and ff each at its own temperature, at both crossings, and at tt cold and hot. The worst change from 2.2 to 3.6 V went from 1.6% to 0.13% (reference alone, schematic).

**Output widths below 1.65 um.** Scaling the output widths to 0.9 to 2 um made the sum rise 3.9% over supply, through the narrow-width term of the threshold. Scaling through M1's width instead keeps the outputs at 1.65 um or more. Widening every device three times for matching moved the peaks and broke the supply flatness (3%), so the sizes stay as fitted.

**Current with en low.** The standby bench (en falling at 50 us, current averaged from 0.2 to 0.3 ms) first read 25.9 nA on vdd at tt with the core extracted. With en low the feed is open and nin is pulled down, so the replicas stop, but the bias mirror's leakage still lifted the stack to about 0.97 V, which held the follower on, and the VEB branch drew about 25 nA through its 11.7 Mohm. A 0.5/0.6 um NMOS now pulls stack2 to vss while en is low, which turns off the follower and the cascode with it. The same run then read 0.23 nA on vdd, and the osc bench at tt was unchanged (32.125 kHz, 0.412 uA).

**Resistor splits.** The kit's corners move rhigh and rppd together, but its statistics vary them independently (8.3% and 3.3% sigma). The feed is rhigh and the ladder rppd, so the tap drops follow rppd/rhigh, and the flat part of the sum slides along the supply range. With the design of the time, rppd/rhigh at 0.76 of typical (rhigh 1700 with rppd 248 ohm/sq) gave a change of 1.29% from 2.2 to 3.6 V at ff with bcs passives and 70 C, against 0.59% with the corner's own resistors (reference alone, schematic, scripts/fit_reference.py --check). ref_supply and ref_temp now also run at 0.76 and at 1.31 (rhigh 1078 with rppd 270) through alterparam and reset, for the rows ref_supply_split and ref_temp_split. A run keeps its mismatch draw and its .temp across the reset. We checked this by setting the first split to the corner's own sheet values in a sample's deck, which then printed the corner's figures to the last digit.

**Refit over the splits.** The four tap resistances, the four output widths and the branch length were refitted by scripts/fit_reference.py (Nelder-Mead, 120 evaluations from the sizes above) over the supply change and the temperature span at tt, at ss with wcs passives and at ff with bcs passives, each with the corner's resistors and both splits, and at both crossings. The worst change went from 1.29% to 0.52% (reference alone, schematic). The fit scaled the replicas with the outputs (0.84, 0.99 and 2.12 um), and the osc bench then found no operating point at tt, on the schematic and on the extracted core (every stepping method failed, then the transient operating point went to NaN). The replicas are back at 0.85, 1, 1.65 and 2 um, which moves the fitted figures by under 0.03%, and osc runs again (32.302 kHz at tt, extracted). Note that osc at ss found no operating point before this change as well, and neither did two points of the drift bench in any of their four attempts, with the earlier sizes as with the new ones: the first run at ff (code 16, 3.0 V, 27 C) and, at tt, code 17 at 2.2 V and 0 C. With the earlier sizes the first run at ss stopped too, where the new sizes run. ngspice named the pnpMPA in each of these stops, but their cause was the free latch of the en up-shifter in the operating point (see Operating point with the up-shifters), and they ran once the benches started the shifter latches by .ic. With the core extracted (`signoff sim signoff/shuteye.toml ref_supply ref_temp --corner C --samples 8`), the change over both splits is 0.43 to 0.59% at the five corners and the temperature span at most 0.78% over every sample. Over 8 samples the supply change still reaches 1.60% (tt sample 5, code 31 at rppd/rhigh 1.31), one value of 40 above 1.5%, and 1.49% at ss and ss_bcs. The row stays in signoff/pending. The drift bench at ss keeps code 24, with 0.29% error after trim and 1.65% drift (extracted). Over mismatch at tt the drift bench was run outside CI on the extracted core with seed 7 (`signoff sim signoff/shuteye.toml drift --corner tt --samples 8 --seed 7`, on two cores). The nominal run and samples 1 to 3 finished before the run was stopped for time, and none of them stopped or needed the retry. The nominal run also passed code 17 at 2.2 V and 0 C, where the earlier runs had stopped. Samples 4 and 5 were stopped part way, after keeping codes 17 and 16, and samples 6 to 8 were not started. With the shorter drift windows (Shorter runs) the whole set was run again (`signoff sim signoff/shuteye.toml drift --corner tt --samples 8 --seed 7`, extracted core, outside CI): the nominal part kept code 17 with 1.89% drift, and the 8 samples kept codes 15 to 18 with trim errors of 0.06 to 0.95% and drift of 1.79 to 2.32% (sample 3, code 16). That is within the 4% row with margin and over the 2% stretch in five samples. Two runs of that set first ended at the bench's 30-minute limit while they ran at low priority beside CI, and were run again.

| Run | Code kept | Error after trim | Drift |
|---|---|---|---|
| nominal | 17 | 0.84% | 1.89% |
| sample 1 | 18 | 0.24% | 2.09% |
| sample 2 | 16 | 0.40% | 2.04% |
| sample 3 | 15 | 0.50% | 2.48% |

The worst drift is 2.48% (sample 3).

**Mismatch against the splits.** The samples spread the supply change by up to 1% above the nominal. In the schematic run at tt (sample 7, 1.26% over the splits) we cleared the mismatch of one group at a time with mm_ok=0. Without M1's mismatch the change fell to 0.21%, without the outputs' to 0.38%, while the replicas, the stack and the follower moved it by about 0.1%. We think that M1's threshold offset moves every tap's overdrive together, and the cells near the top of the ladder are in moderate inversion, so they do not scale with the others and the shape over supply changes. A refit of the nominal sizes cannot remove that. M1 and the outputs could be widened together (three times, refitted) to sit deeper in weak inversion with a smaller offset, or the feed could be made of rppd so that the splits leave the taps alone, at about six times the feed's area and with a new temperature balance, since rhigh's falling resistance is part of it today. Both were tried as studies on copies of the circuits, below, and neither was applied.

**Study, wider input and outputs.** M1 and the five output cells were widened three times (M1 at 42/3 um), so they run at a third of today's current density, deeper in weak inversion and with about 0.58 times the offset. At today's ladder this broke the supply flatness, and the fit's cost (the worst change over the splits and corners, in %, or half the worst temperature span) rose from 0.51 to 1.93. The ladder, the output widths and the branch were then refitted with scripts/fit_reference.py --scale 3, the replicas keeping their ratio to the outputs. The fit was stopped after 47 of its 60 evaluations at a cost of 1.38, with outputs of 20.2, 21.7, 32.4 and twice 44.3 um, ladder pieces of 329, 490, 1182 and 1197 um, and a branch of 22,357 um. On the schematic, nominal, the change over both splits is 1.26 to 1.60% at the five corners, worst at rppd/rhigh 1.31, and the temperature span at the fit's conditions reaches 2.3%. Over 8 samples at tt the mismatch does add less than today. The change with the corner's own resistors is at most 0.91% against 1.08%, and the samples lie at most 0.46 points above the nominal change over the splits, against 0.74. From a nominal of 1.40% that still gives 1.86% at tt (sample 7, 5 of 8 above 1.5%). So the wider cells help against mismatch, but the fit did not find a flat shape over the splits in the evaluations it had, and these sizes are worse than today's. A longer fit from a ladder scaled for the lower current density would be the next step.

**Study, feed of rppd.** With the feed in rppd like the ladder, each tap drop is set by a ratio of two rppd resistances, so the splits can no longer slide the flat part of the sum along the supply. The study replaced the 8400 um of rhigh in the feed with 55,000 um of rppd at the same width, which keeps 43.5 nA at tt and 3.0 V, and kept every other size. We expected to refit the temperature balance, but at the fit's conditions the span from -20 to 70 C over both splits was already 0.17 to 0.45% (scripts/fit_reference.py --check --feed 55000), so nothing was refitted. It was run as `signoff sim` of ref_supply with `--schematic` and 8 samples at each corner, from a copy of the configuration whose schematic paths point at the copied circuits. The nominal change over both splits is 0.36 to 0.52% at the five corners. Over the samples the worst is 1.12% at tt (sample 7), against 1.26% for today's schematic with the same seeds, and 1.01 to 1.16% at the other four corners. ref_temp_split at tt reads 0.53% at most. So the splits have left the worst case, but the mismatch of M1 against the outputs has not, and the gain at tt is 0.14 points. The extracted core misses by 0.10 points, and whether the same gain holds there can only be shown with the feed drawn. Applying it would take the feed as one bent rppd PCell of 530 legs of 103 um (about 6.5 times the area of today's 172 legs of rhigh, in a core that is already over its area target) and the xrin line of the netlist.

## Trim mirror

**Trim switch on the wrong rail.** The inverters of the trim switches had their NMOS sources on vdd, so an off group's cascode gate sat at 2.9 V instead of vdd. The switch cell's vss port now goes to vss.

**Bias lines kicked by the comparators.** vbp and vbc are driven from nA-level diodes, and every edge of a comparator's second stage couples into them. Each line now has 0.5 pF of cap_cmim to vdd.

**Link between iref and vbp.** A one-square rsil resistor joined the reference input to the gate line, so that the mirror could have both ports. It carried nA across nV, the resistor model warned of current density on every Newton step, and the operating point at -20 C failed. The reference current now enters vbp directly, and the mirror has no iref port.

**Operating point.** At nA levels the operating point of the mirror needs gmin stepping, which cost about 2 s for each point of a DC sweep. With gmin at 1e-15 S and abstol at 1e-14 A the sweep runs in seconds.

**Trim law at its limits.** With U(k) = 51 + 2 (31 - k) diode units and f proportional to 1/U(k), the top step was 3.92% and the span 2.216, and any linear law on one side of the mirror gives a span of at most 1 + 31 times its largest step. With 0.5/5 um units at about 8% current sigma, over mismatch most parts had a step above 4% and a quarter a span under 2.2. The diode side now has four bits on a base of 59 units, and the MSB adds 15 units to the 28 of each charging output. Nominal steps are 3.39% at most, the step from code 15 to 16 is 1.81%, and the span is 2.317. Units are 1/10 um (about 4.2% sigma each). The comparators' tail, second stage and clamp bias take the same split on the switched line vbcm, so their delay follows the charging current across the MSB.

**First count of charging units.** The charging units were first scaled from the old figure of 29.08 kHz, but the new reference sinks 90.8 nA, not about 80, and f(16) came out at 37.2 kHz. With 43 units at code 16 it is 33.44 kHz on the schematic, near the centre of the reach window.

**Base of 58 or 60.** Against 43 units at code 16, a base of 58 leaves the step from 15 to 16 at 1.2% with about 3% of parts non-monotonic there, and a base of 60 puts it at 2.4% with its mismatch tail past 4% (unit-sigma estimate, not simulated). 59 was kept.

**MSB step of the oscillator.** The comparator bias splits only in whole units (38 into 25 and 13, and 4 into 3 and 1), against 43/28 for the charging current, so td is a little longer at code 16 than at 15. The step from 15 to 16 is 1.63% on the whole oscillator against 1.81% ideal, which is accepted.

## Comparator and latch

**Delay that does not scale.** With a plain mirror load the first-stage output fell to vss between crossings and had to climb about 0.6 V to the gain device's threshold, which moves with ln(Ich). That left about 100 ns of delay that did not scale with the charging current. A clamp now holds the node about 150 mV under the threshold, from replica diodes on four bias units, and the fixed part is about 20 ns.

**Latch crowbar.** Falling edges of 100 to 200 ns into the NAND latch cost about 1.4 pC per edge (80 nA at tt). The gain device is now cascoded, which brings the edge to about 60 ns, and the latch's input NMOS are 0.3/3, so the latch draws 17 nA at tt.

**Start-up lock.** With en rising while vref was still 0 V, both comparator outputs stayed low, the latch sat at q = qb = 1, and rsta was built from qb, so both capacitors were released, charged to vdd, and clk stopped at every corner. Both resets now come from q, rsta through an inverter, so exactly one capacitor is held at any time.

**Kickback onto vref.** At each reset the ramp snaps to 0 V and the input pair pulls about 40 fC off vref, a 108 mV dip at the pin that recovered in about 0.3 us (tt). A first filter of 1 Mohm and 2 pF cut the dip at the pin to 1.1 mV, but the same charge flowed back as about 2.4 nA during the next ramp and lifted the threshold by 2.9 mV, -0.42% of frequency. 100 kohm of rhigh and 5 pF leave 2.9 mV at the pin and +0.5 mV on the threshold, -0.04% of frequency.

## Pins in the logic domain

**Half-cleared shifter.** With vddl absent, a shifter that wakes with en high starts the core, whose bias unit lifts dead and clears the shifters. The unit stops as soon as en is cleared, so dead stopped at about 0.83 V (sequencing_up, ss, sample 5 of 8). A trim shifter that had woken high then fought its half-on clear transistor through its latch load, and the part drew 1.2 uA from vdd with en low (2 of 8 samples over 10 nA). vddl_sense now holds dead at vdd once it passes a low threshold (a strong NMOS inverter with a weak feedback PMOS), and a live vddl releases it through a wider sense transistor. The shifters' clear transistors are longer (2 um), so that the hold trips before any shifter flips. The same run then gave 0.12 to 0.14 nA in 7 of 8 samples, and the eighth stopped at the vddl edge (see the note on the PNP below).

**Supply step.** A 0.3 V step on vdd in 1 us shortened the period in which it landed by 3.7%, and a 2.2 to 3.6 V step by 11.6% (extracted core, tt, code 16, probe decks not kept). Ideal decoupling at the pins did not change it, so the path was inside the core. In the drawing, vdd tracks ran beside the bias lines, the ramps and the stack nodes, and the bias-line MIMs had vbp and vbc on their lower plate, whose parasitic to the substrate holds a PMOS gate back while its source steps with vdd. An empty routing line on each side of those nets and vdd on the lower plate of the MIMs brought the 0.3 V step to 2.4%. What was left is the charge that a vdd step pushes into vbp, the reference's bias and stack2, which reaches iref and is copied into the ramps. A 0.26 pF MIM from vdd to the cascode's source takes the same charge out of the cascode's current in the same step. With 0.26 pF the supply_step bench then met its 1% row at tt, ss, ss_bcs and ff_wcs but read 1.375% at ff (3.6 to 3.3 V), where the charge to cancel is larger. Runs of the ff deck with 0, 0.26, 0.52 and 0.78 pF gave +3.95, +1.38, -1.15 and -3.59%, about 10% per pF at every corner tried, and the best values were 0.25 pF at ss and 0.37 pF at ff (extracted core, decks not kept). The capacitor is now 0.31 pF, and the unfinished clean-clone CI run on commit ab1cbba gave 0.10 to 0.89% for the 0.3 V step at the five corners and 4.2 to 6.1% for 2.2 to 3.6 V (extracted core).

## Clock gate

**Runt at stop and short periods at start.** With en driving the latch, en falling 20 ns after a rising clk edge pulled q low at once and left a 20 ns high phase, and the first periods after en were 27 to 44% short while the bias lines settled. A run latch now enables the core and the latch in place of en. It holds on after en falls until q falls, so the last high phase is whole, and a count of three rising edges of q keeps clk low until the period is final. In the clean_clock bench at tt (core extracted, other blocks schematic) the shortest clk phase is 49.99% of the period, en falling at 1, 50 and 99% of the first clean high phase stops clk 15.2, 7.7 and 0.15 us later at the end of that phase, and no edge follows.

**High phase that never ends.** If both comparator outputs stayed low, the latch would sit at q = qb = 1, and a run latch that waits for q to fall would never let go, so the oscillator would stay on. Two stacked NMOS on each ramp pull det low once a ramp is well past any normal peak, which ends the wait. Losing vref does not lead there. The PMOS-input comparators still resolve with both inputs near 0 V, so each released ramp trips its comparator at once and clk runs far faster than nominal until en falls, and en low then stops it at the end of a high phase (datasheet, Disable timing). In the vref_loss bench (core extracted, other blocks schematic) clk fell 0.7 to 1.8 us after en over the five corners, and the current from both supplies from 0.8 ms was 0.19 nA at tt and at most 1.68 nA (ff_wcs).

**Operating point of the disabled oscillator, again.** With the gate in, the settle and clean_clock benches failed their operating point at tt in every stepping method, with a singular matrix at a resistor of the core. With the gate replaced by wires the same deck converged. The loop from run through the core and the latch back to run offers the solver a second state (run and q high) that only the timeout rules out at DC. Decks that start disabled now set run and q to 0 by .ic, and then converge.

**Enabled operating point at -20 C.** The vref_loss bench first started enabled, as the standby bench does, and its operating point failed at ss and ss_bcs in every stepping method. The standby deck at ss fails the same way, and so does that deck with the clock gate replaced by wires, so the gate is not the cause. vref_loss now starts disabled with run and q at 0 by .ic and raises en at 20 us, and it converges at both corners. The same start in the standby bench (en high from 10 to 50 us) ran at ss, ff and both crossings (0.026 nA at ss) but stopped at tt with 'timestep too small' at the pnpMPA of the reference 0.38 us after en began to fall, and again with en falling at 60 us, so the standby bench keeps its enabled start and its failure at ss is still open.

**Supply ramp with the gate in.** startup_supply_vref at tt stopped with 'timestep too small' at node vdd 22 us into the 100 us ramp, startup_supply at ss at the reference's pnpMPA 39 us in, and sequencing_up at ss (nominal sample) at the pnpMPA 35 us into its vdd ramp, while startup, startup_supply at tt and startup_supply_vref at ss ran (27.44 to 32.54 kHz). The tt deck with the gate replaced by wires had not stopped when a 20-minute time limit ended it, so the gate is the likely trigger. We suspect the run latch and the six latches of the count, which are not cleared while en is held high through the ramp and so switch while vdd is a few hundred mV, as the clk load's flip-flops did when they stopped the same decks at ss. The count is now cleared until the bias is up (next note).

**Count cleared until the bias is up.** The count was cleared only while run was low, so with en held high through a supply ramp it woke in any state and could open clk before the third edge, and its latches switched while vdd was a few hundred mV. startup_supply then stopped with 'timestep too small' at ss, ss_bcs and ff_wcs, and startup_supply_vref at tt, ss and ss_bcs, with the startup rig's B sources as with plain PWL sources, and a 100 ns step limit still left stops at tt and ss_bcs. The count is now also cleared until one bias unit has charged a node, bias_up, which a low run discharges. That node rose a few us after the comparators' bias, long before the first rising edge of q, and it draws no current once charged. The same decks then ran at tt, ss and ss_bcs (first clean edge at 194 us at tt and 237 us at ss from the start of the ramp). The startup rig drives vdd and en from plain PWL sources too, since B sources that read a node are a known trouble with KLU (see B sources and the operating point). In the clean-clone CI run that followed, the drift bench at tt failed its operating point at code 17, 3.0 V and -20 C, with its retry as well, since bias_up and the run latch were free there while the rest of the loop is held. With both started at vdd by .ic, the same deck converged (33.456 kHz), and every bench that starts enabled now sets them.

**Supply ramp at ss, still open.** A spec check of the tree with the count clear (signoff run --only spec, -j 6, in the working tree) stopped sequencing_up at ss in 6 of 16 runs, 30 to 49 us into the vdd ramp (vdd about 0.6 to 1.1 V) and once at vddl's 1 us edge at 400 us, and startup_supply at ff_wcs 55 us into its ramp, each with 'timestep too small' naming the pnpMPA. Saved waveforms of a stopped sample show clear rising from 0.2 to 0.49 V in 3 us at vdd 0.62 V, while every latch of the count is pulled through its threshold at once. Tried on copies of the stopped runs, or with signoff sim at the CI seed:

| Change | Result |
|---|---|
| clear as NOT run, bias_up out of the NAND | the stopped sample passed the ramp, then stopped at vddl's edge |
| 20 fF from clear to vdd | one sample ran; with a MIM of that size it stopped 1.5 us earlier |
| abstol 1e-13 or 1e-12 | no change |
| 100 ns step limit | four stopped samples ran, about nine minutes each |
| a PWL grid holding the step to 100 ns over the ramp only | no change |
| 50 fF (cap_cmim) from bias_up to vss | sequencing_up at ss stopped in 3 of 8; startup_supply ran at ff_wcs but stopped at ss; startup_supply_vref stopped at ss and ss_bcs, which had run |
| 20 fF from bias_up to vss | stopped 3 us earlier |
| vdd ramp of 20, 50 or 200 us in place of 100 us (one sample, with the 50 fF on bias_up) | ran; 500 us stopped at 130 us |
| vddl rising in 20 us in place of 1 us | the stop at vddl's edge is gone |

Each change moves the stops between samples and corners rather than removing them, as a stop that depends on the time grid does. So the gate is unchanged, vddl rises in 20 us in the sequencing bench, and sequencing_up at ss still stops in 5 of 8 samples (signoff sim, CI seed, core extracted) and startup_supply at ff_wcs once. Those rows stand in signoff/pending. The 100 ns step limit is the one remedy that held, at a cost that CI cannot carry, and it is what a top-level simulation of a supply ramp should use until the cause is found.

**Supply-step bench.** Its first version compared its runs with `if $run eq 'large'`, which ngspice reads as vectors, so the second run repeated the first. It also took the period in which the step lands to be the one after the fourth rise from 0.1 ms, which held only at tt. The bench now loops on a number and finds the period in which the step lands from the rises around it.

**Power-up start tried.** Before the shifter .ic was found, the benches that start enabled were changed to ramp vdd from 0 V in 20 us. That start converged, but osc at tt then stopped with 'timestep too small' 16 us into the ramp, and the window had to move to 0.25 ms, so the change was reverted.

**A parameter in .ic.** An earlier form of this note said that `.ic v(node)={vdd}` stopped ngspice with a syntax error. That is not so in ngspice 45: a two-element deck with `.param vdd=3.0` and `.ic v(a)={vdd}` starts a at 3.000 V, and the benches that start enabled (osc, standby, supply_step, sequencing_drop, and the model and drift decks) set the gate's run latch, bias_up and the up-shifter latches that way with no error in their logs. All of them but sequencing_drop also set the two low nodes of the last count stage (master3 and slave3) to 0, which opens the gate at the operating point, so their measurement windows still start at 0.05 ms. Setting the masters of the first two stages as well made the standby bench's operating point fail at ss_bcs, so they are left free.

## Testbenches and ngspice

**Timestep too small at latch edges.** The whole oscillator with four sg13g2_dfrbp_1 clock pins on clk stopped with 'timestep too small' at a random latch edge, naming a quiet node (en, trim0 or vdd). Without the flip-flops, or with other loads, it ran. Smaller gmin and abstol alone did not help. With trtol=1 it runs at every corner, at about twice the run time, and the benches feed both supplies through 10 ohm with 100 pF on chip.

**Operating point at -20 C.** With en low almost every node is set by leakage, and the operating point at ss, 2.2 V and -20 C failed all its stepping methods. More iterations for the operating point and its source stepping (itl1 and itl6 at 500) let dynamic gmin stepping finish.

**Operating point of the disabled oscillator.** Drift points often stopped in the operating point, where every node reads NaN after gmin and source stepping fail. With en low, the comparators' bias is off and most of their nodes are set by leakage alone, and the runs passed without the comparators or with an ideal current in place of the Nagata reference. Two changes fixed it. The osc bench (and the drift runs made from it) now starts with en high and solves the operating point with the latch and both capacitors held at 0 V by .ic, which gives the same steady frequency to five digits. The latch also pulls set_n and reset_n high while en is low, so the comparator outputs are defined when disabled. The settle bench still starts disabled and converges at every corner. The drift and model benches run a deck that still stops once more with the step held to 50 ns, and print when they did (see Stops named after the PNP).

**Measurement window at ss.** The osc bench measured eight periods from 1.0 ms in a 1.35 ms run, which is too short at ss (20.6 kHz). The run is now 1.5 ms.

**Deck must use the supply parameter.** signoff refuses a deck that never uses {vdd}. The fed sweep of the cell study now starts from {vdd}.

**alterparam and reset.** In a .control loop, `reset` after `alterparam` sets the temperature back to its default. Set `option temp` after each `reset`.

**ngspice control language.** `$tag.txt` is read as a variable named tag.txt, so write `{$tag}.txt`. List words such as 0p45 are read as numbers, so labels start with a letter. `meas` in a .control block prints its own `name = value` line.

**Operating point over mismatch.** A 30-sample mismatch run of osc at tt lost 3 runs, whose operating point turned to NaN in every stepping method. gmin and abstol made no difference, while any small change to the circuit or the Newton path (noopiter, no .ic on q, the mismatch of any one block switched off) let the same sample run, so the cause was not in one device of the IP. It was the clock load: the four sg13g2_dfrbp_1 flip-flops had RESET_B tied high, so their slave latches left the operating point a choice of states. With each slave latch started at 0 by .ic, all 30 samples of the first build's circuit ran (operating point and the first 30 us, study decks not kept). An .ic on Q alone left one sample failing, since Q does not drive the latch.

**Breakpoints and the PNP.** Holding the flip-flops in reset through the operating point and releasing them at 1 us also cured the operating point, but the release was a breakpoint, and at -20 C the drift runs then stopped with 'timestep too small' 50 ns after it, naming the pnpMPA of the reference (and once at the osc bench's stop at 0.2 ms). A tighter vntol (1e-7 V) let four such runs finish but not a fifth, so the release was dropped for the .ic above, and vntol stays at 1e-7 V in the configuration. The decks that ramp the supply from 0 V failed at -20 C with the flip-flops in reset as well, so they load clk with the 12 fF of four clock pins.

**Stops named after the PNP.** ngspice names the reference's pnpMPA in these stops, but the PNP is not their cause. We reproduced one with the startup bench at the fs corner of the corner study (fs MOS, typical passives, 3.0 V, 27 C) on a copy of the extracted core without the stack2 pull-down. The run stopped at 102.49 us, just as clk began to fall into the four flip-flop clock pins, while vref was still 0 V and the oscillator toggled with q crossing mid-rail slowly. At that point the PNP carried 2.84 nA, and stack1 had stayed between 0.5812 and 0.5841 V since 90 us (fastest slope 0.28 V/us), so no edge came near reversing the emitter junction. Since one run says little about a stop that moves with the time grid, each case below was run at step limits of 1, 0.8, 0.6 and 1.2 us (copy of the extracted core, fs).

| Case | Runs that stopped |
|---|---|
| Startup deck as it is | 1 of 4 (102.49 us) |
| en and vdd from PWL sources instead of B sources | 3 of 4 (108.98 us) |
| Startup deck, pnpMPA replaced by a Verilog-A diode of the same saturation current | 2 of 4 (102.49 and 108.97 us), naming node vdd |
| PWL sources, 12 fF on clk instead of the four flip-flops | 0 of 4 |

ngspice names the instance whose own convergence test failed last. In this netlist the pnpMPA is the only device on one of ngspice's built-in semiconductor models, which carry such a test. The transistors, the standard cells and the rppd and rhigh resistors are OSDI models, which never name themselves. So every stop that does not end on a node check is charged to the PNP, and without it the same edges name a quiet node, as in Timestep too small at latch edges. The trigger is the clk edge into the flip-flop clock pins. Circuit changes at the PNP were tried first, each at the 1 us step limit. A cap_cmim of 10 x 10 or 20 x 20 um from stack1 to vss, or of 10 x 10 um from stack2 to vss, made the operating point of the copy fail, because without the pull-down the disabled stack is set by leakage alone (with the pull-down, 10 x 10 um on stack1 ran at 32.558 kHz). A plain 150 or 300 fF capacitor on stack1, or a base resistance held at 700 ohm (irb dropped from the model), let the run finish, but so does the unchanged deck at the three other step limits. None of these reaches the cause, so the reference and its drawing are unchanged. A 50 ns step limit ran both stopped cases of the copy tried (1 and 0.8 us with PWL sources, 32.557 kHz), at 4.6 minutes each against 45 s, so the drift and model benches keep that as their one retry.

That retry was needed once in the runs that checked it (drift at tt, ss, ff and ss_bcs, model at all five corners without mismatch, extracted core). The model bench's ramp run at code 31 at ss_bcs stopped at 6.926 us, again naming the pnpMPA, and finished on the retry. There is no fast edge there. clk is low, the PNP carries a steady 2.41 nA, and icha is at 0.536 V, ramping towards vref while comparator A starts to respond. The same deck stopped at the same time without the flip-flops (12 fF in their place) and with a 10 x 10 um cap_cmim from stack1 to vss. With a Verilog-A diode in place of the PNP, its saturation current set to give the PNP's 0.679 V at 2.41 nA at that corner, it stopped at 6.927 us and named node vdd. So this stop is not the PNP's either, and its cause is still open.

**Operating point with the up-shifters.** Once the en and trim pins moved to the vddl domain, the first drift run at ff (code 16, 3.0 V, 27 C, extracted core) failed its operating point in every stepping method and then in the transient operating point. It failed the same way with noopiter, with a 50 ns step limit and with both, so the retry list of the drift bench could not run it either. A plain op of the same deck, which ignores .ic, converged. With the en shifter's latch held by .ic as well (x at vdd, xb at 0), dynamic gmin stepping finished, so the trouble was the free latch of the shifter that enables everything else while the rest of the loop is held. The osc bench now starts each up-shifter's latch in the state of its pin, and the drift bench at ff ran without a retry (code 9, 32.476 kHz, drift 1.43%, extracted core). The osc bench at tt reads 32.575 kHz and 0.4132 uA with these .ic lines and 32.575 kHz and 0.4134 uA without them. The standby, supply_step and sequencing_drop benches, which also start enabled, failed their operating point at ss in the same way, and with every other remedy tried (a 1e12 to 1e14 ohm shunt on every node, a smaller gmin factor, more gmin and source steps, the sparse solver, starting values for 114 nodes taken from tt), each of which let some runs converge and broke others. They start the shifter latches by .ic as well, and converge at ss (8 of 8 samples of sequencing_drop).

**Supply ramp with vddl.** Ramping vddl with vdd stopped with 'timestep too small' at ss, 62 us in, as a slow clk edge reached the flip-flops. The start-up decks keep vddl up from the start and ramp vdd only.

**Start-up cases in one deck.** The supply-ramp cases failed when run after another case in the same deck, through alter or after reset, so each case has its own deck.

**Run time of the osc bench.** Each clk edge costs about 230 time steps, and the 100 ns step limit also capped every step along the ramps. The window now starts at 0.05 ms, since the bench starts enabled with its bias solved at the operating point, and the step limit is 1 us. On the schematic the frequency moved by +0.0024%. The row osc_window keeps the two halves of the window within 0.01% of each other.

**Stop and resume.** The osc bench first stopped at 0.2 ms, read the first period, and resumed until half a period past the ninth rise. On the extracted core at ff that misplaced the last rise by 4.8 us, so the frequency read 39.97 kHz against 39.04 kHz from a plain run, and osc_window caught it at 4.7%. The drift runs used the same window. The bench now runs a fixed 0.55 ms, which holds eight periods down to 18 kHz, and the drift figures were taken again.

**Extracted core run time.** Magic's netlist of the first drawing held 505 unit transistors, 1058 resistor segments and about 7,800 capacitors, and ngspice's default solver did not finish its operating point in 10 minutes. With KLU it ran, but osc took 5.3 minutes at tt against about 1 minute for the schematic. Two changes brought it back: the resistors became bent PCells (see Layout), and the benches simulate the extracted netlist with parallel unit transistors merged into m= devices (layout/merge_units.py), which keeps every capacitor and each group's total mismatch. osc took 53 s at tt on the extracted core with the stop and resume above, and takes about 1.5 minutes with the fixed run.

**B sources and the operating point.** At ff and 70 C the comparator bench failed its operating point in every stepping method, and the transient stopped with 'timestep too small'. The disabled latch was not the cause. With KLU the enabled core fails the same way whenever the deck holds a B source whose value depends on a node, even one that drives nothing, and it converges with an E source or the sparse solver in its place. The bench now drives en and the capacitor release from plain PWL sources, and alter sets their levels for each supply. On the extracted core the comparator run gives 0.978 / 1.004 us at 2.2 / 3.6 V at ff, 2.2 V, 70 C and 1.119 / 1.148 us at ff with wcs passives (corner study), and the other four corners give the same delays as before.

**Fault builds at once.** The CI run of the last tree failed its fault trim_lsb_group_doubled because the build itself failed: the kit's PCell library writes each preprocessed module to one fixed name in the temporary folder (via_stack_code_pre.py) and removes it after, and the three fault builds ran make netlist at the same time, so one build lost the file to another. Each layout build now gives KLayout a temporary folder of its own under build/layout (Makefile), and the three faults passed in the next clean-clone CI run.

**Shorter runs.** The spec check of signoff/shuteye.toml with the shifters and the clock gate in took 600 CPU-minutes (signoff run --only spec -j 6 on 8 cores, 91 minutes, /usr/bin/time), four times the 152 that the whole CI took for the landed design. CPU time sampled per ngspice process from /proc put drift at 154 minutes, settle 70, supply_step 38, vref_loss 34, sequencing_up 30, agree 29, clean_clock 25, the three start-up benches 43, osc 14 and sequencing_drop 13, and the model bench most of the rest. A whole-oscillator deck now holds 466 PSP transistors (the up-shifters and the gate added 182), device evaluation is about 85% of a run (ngspice rusage, settle at tt), and each clk edge costs about 200 time points, as the comparator, latch, gate, level shifter and load switch one after another, each over about 30 points at trtol=1. With trtol at 7 or 3, trtol 7 with gmin 1e-12, or trtol 7 with a 1e14 ohm shunt on every node, the settle deck at tt stopped with 'timestep too small' between 20 and 177 us, so trtol stays 1. What changed instead:

- The benches load clk with the clock inputs of four flip-flops (an sg13g2_inv_1 into another, benches/clk_load.spice) in place of four whole sg13g2_dfrbp_1, whose input inverter has the same devices. A deck loses 120 transistors, the settle deck to 0.5 ms ran in 80 s against 107 to 128 s (single runs on this machine under varying load), and osc at tt reads the same 32.263 kHz while the current from vddl falls from 10.0 to 4.6 nA, the flip-flops' own leakage, which is not the IP's.
- settle had no step limit, so 100 ns; with 1 us its deck to 0.5 ms takes 7401 time points against 10857, and its final window starts 1.25 ms after en in place of 1.8 ms.
- A drift point measures two periods from 0.02 ms in place of four from 0.05 ms, and the model's ramp runs one period, which holds one ramp of each capacitor, from 0.02 ms in place of two from 0.05 ms. The supply-step bench takes its reference period from 0.02 ms and steps at 0.14 ms in place of 0.2 ms, and runs 0.45 ms in place of 0.6 ms. In drift decks at tt (code 17: 2.2 V and -20 C, 3.6 V and 70 C, 3.0 V and 27 C, seven rising edges each) the first period after the enabled start was within 0.003% of the later ones and the second and later within 0.001%.

With these the whole of CI on a clean clone took 62 minutes on 8 cores and 423 CPU-minutes (/usr/bin/time around .ci/run), against 80 minutes for the run before them, whose spec check alone had taken 600 CPU-minutes. The spec check of a local run of the same tree took 383 CPU-minutes with its faults, of which CPU time sampled per ngspice process put the model bench at 75 (without the fault that reruns part of it), drift 58, sequencing_up 38, settle 33, vref_loss 25, supply_step 23 and startup_supply_vref 20. That is still more than twice the 180 CPU-minutes that CI may use, and twice the 30 minutes that the issue aims at, so the run time stays open: the model bench's three transistor runs per mismatch sample, and runs that start from en where the enabled operating point would do, are the next places to look.

## Model and test-mode logic

**Model time step.** In a rerun of one sample's model deck (tt, mismatch sample 2, parameters from the extracted core), at ngspice's default reltol the Verilog-A model's period alternated by 0.5% from one cycle to the next (31.24 and 31.50 us at code 15), and a first model bench that ran all 32 codes as instances of one transient caught a false latch edge in one mismatch sample, which read 42.8 kHz at code 15 and a 37.7% step. Each code now runs on its own with method=gear, reltol=1e-5 and vntol=1e-9, where the period holds to 0.001% from cycle to cycle, and the model runs as its equation within 0.01% (tests/test_model.py).

**Model delay edge.** The lag's output first drove the latch through a threshold 0.05 wide, so the latch flipped before the lag reached half its step and the model ran 0.26% faster than its equation (model at code 16, test parameters, deck not kept). At a width of 0.003 the two agree within 0.001%.

**CI time.** With the model and agree benches the first clean-clone CI run took 42 minutes on 8 cores, 45% of the simulation time in the drift runs of 0.55 ms each. The drift runs and the model's ramp runs now stop a few periods past their window, sized from the frequency expected at each point (from the first count, or from the DC current), and CI took 25 minutes with the same figures.

## Layout

**PNP base left open.** The base bridge of the pnpMPA ended at 2.2 um, short of the collector ring at 2.4 um, and LVS reported that port vss lacked a pnpMPA base. The bridge now runs to 2.6 um.

**Ring contacts past the corner.** Contacts placed at multiples of a snapped step ran past the corner of long ring sides (Cnt.g, Cnt.h, M1.c, Cnt.b). Each position is now snapped on its own.

**Metal2 in via stacks.** A Metal1 to Metal3 stack holds only 0.29 x 0.2 um of Metal2, which fails M2.d (0.144 um2). Every such stack gets a 0.4 um square of Metal2.

**Latch-up in the PMOS array.** A ring around the array's edge alone failed LU.a across its middle, and separate rings per row 4 um apart failed NW.b. One ring with a tap bar between rows passes both.

**Implants of neighbouring units.** PMOS units 0.5 um apart failed pSD.b between the PCells' own pSD boxes, and 0.6 um apart TGO.e between their ThickGateOx boxes. One pSD box and one ThickGateOx box over each row fix both. rhigh segments at 1.2 um pitch failed EXTB.b and Sal.b, and at 0.8 um pitch the implants merge and pass.

**Resistors as straight segments.** Drawn as straight segments joined in Metal1, each rppd segment added about 140 ohm of contact heads, so the drawn ladder came out 2.5% high and the extracted charging current 2.4% below the schematic's. The extraction also held 1058 resistor devices and about 7,800 capacitors. The three resistors are now bent PCells (one for the feed, one for each ladder part, two for the branch), whose legs have no heads between them. The extraction holds 7 resistors and 671 capacitors, and the charging current at tt is 0.6% below the schematic's (core row of signoff/core.toml).

**Bent resistors in LVS.** LVS compares a bent resistor by its total length within 1%, so a schematic that kept an earlier split into legs and bends still matched a redrawn layout 0.6% away. The split was caught by reading the extracted netlist, and the schematic now gives each piece's l and b as drawn.

**Wiring on the charging outputs.** The drawn core puts about 75 fF of wiring on each charging output, against the 10 fF wire load of the schematic and the 1 pF timing capacitor. This moves f(16) at tt from 33.44 kHz (schematic) to 32.13 kHz (extracted, osc bench). Spreading the cascodes through every row of the array had given about 250 fF, so they are grouped by drain in short rows of their own.
