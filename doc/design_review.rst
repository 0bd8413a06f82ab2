Design review
=============

The plan was reviewed twice before transistor work, by reading the specification and the plan and working concrete cases by hand. The first build was then reviewed by reading and by runs at the crossings of the specification's ranges, and the revised trim law and reference were reviewed by reading before they were designed. The table keeps each fault that held, how it was fixed, and what now covers it. The model, the test-mode logic and the datasheet, which earlier rows named as later steps, are built, and each row names its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The summed Nagata drains sat one Vsg below vdd and moved 1.4 V over 2.2 to 3.6 V. At 15 mV/V of DIBL a short weak-inversion cell moves by 1.8 times, and the mirror diode's Vsg also moves with the trim code.
     - Breaks ref_supply
     - An NMOS cascode holds the summed drains near 0.4 V, its gate biased from a small Nagata cell that does not follow vdd.
     - ref_supply at every corner, with codes 0 and 31 printed beside code 16, and over mismatch. The drain sweep of benches/nagata_cell.sp. The fault tests/faults/nagata_cascode_gate_on_vdd.patch.
   * - 2
     - The ss corner moves a 0.45 um threshold by up to 37 mV against a longer M1, which changes that cell's weight by up to 2.3 times.
     - Breaks trim reach at an extreme
     - M1 and every output device have one length, 3 um. The cell study shows weights within 6% over the corners for 1 um and longer.
     - benches/nagata_cell.sp at tt, ss and ff. model_trim_reach at every corner, and over 8 mismatch samples at tt, ss and ff.
   * - 3
     - Fixed points found with an ideal input current do not hold once Iin comes from an rhigh feed, which rises about 30% from -20 to 70 C.
     - Risk to drift
     - The cell study also feeds the cell from vdd through rhigh, and the sum was sized from the fed curves.
     - benches/nagata_cell.sp fed sweep. The drift bench.
   * - 4
     - A NOR latch set by the slow rising comparator edge makes the delay follow vdd by 1.3 to 2.3% of frequency.
     - Risk to drift
     - A NAND latch on active-low inputs, driven by the falling edges of the second-stage NMOS, which is cascoded to speed the edge further.
     - benches/comparator.sp prints td at 2.2 and 3.6 V.
   * - 5
     - The comparator delay, about 6% of the half period, pulls f(16) below its plan.
     - Risk to trim reach at ss
     - The charging outputs are 39 units, set from the measured delay, so f(16) lands near 29.6 kHz at tt.
     - osc at tt. model_trim_reach at ss.
   * - 6
     - A model with one fixed delay per corner shrinks the span to 2.14.
     - Breaks trim_span
     - The model takes its delay as td_fixed + td_charge / Ich, fitted to transistor runs at codes 0, 16 and 31 (see case 2 of the second review).
     - The model bench (trim_span) and the agree bench (model_agreement, agree_transistor_span) at every corner.
   * - 7
     - Delay that does not scale with Ich compresses the span, and a one-shot code prediction can land 2% off while its neighbour would pass.
     - Breaks trim_reach
     - A clamp on the comparator's first stage leaves about 20 ns of fixed delay. The trim procedure counts again at the predicted code and its neighbour across the target and keeps the closer.
     - make span at tt on the schematic (span 2.307 against 2.317 for the ideal law, fixed delay 0.48% of the mid-code period). The drift bench runs the procedure. tests/test_trim.py.
   * - 8
     - A stopped or slow oscillator, or en dropped mid-count, leaves sdo_valid low and the tester waiting. An abort mid-shift leaves a stale count.
     - Breaks the test mode
     - The tck domain ends the measurement itself and shifts out 65535. rst_n and test_en low clear both domains asynchronously. shuteye.trim rejects 65535.
     - tests/test_trim.py. The logic bench (a stopped and a slow clock, an abort mid-count and mid-shift, rst_n mid-count, a count after an abort), the reset test, and the fault tests/faults/testmode_sdo_not_cleared.patch.
   * - 9
     - Full-swing gates see 3.6 V against the kit's 3.3 V rating, and no bench flags it.
     - Reliability, no row
     - Every full-swing gate is at least 0.6 um (NMOS) or 0.5 um (PMOS) long. The datasheet will state the rating as an open limitation.
     - Reading of the netlists in circuits/. The datasheet states the rating under its limitations.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A weak-inversion sum that is flat over supply follows n VT over the ladder resistance. With an rhigh ladder it rose 74% from -20 to 70 C, against 4% of drift.
     - Breaks drift
     - The ladder is rppd, which brings the rise of the sum to about 32%. A second branch whose current falls with temperature cancels the rest: first an NMOS threshold branch, now a VEB branch (see the third review). Threshold offsets from shorter outputs were tried and rejected, because their offset grows with temperature and moves with the corners.
     - The drift bench at every corner and at both crossings, and ref_temp.
   * - 2
     - A model delay scaled as td(16) U(k)/81 makes the model's span 2.216 whatever the transistors do, so trim_span would pass by construction.
     - Breaks trim_span unseen
     - The scaled-delay option is dropped. The model takes its full delay, latch and reset included, from block runs at codes 0, 16 and 31, and the agree bench must also hold the transistor span to 2.2.
     - The model bench fits the delay at codes 0, 16 and 31 (shuteye/model.py). The agree bench compares the model with the transistors at those codes and at 8 and 24, and holds the transistor span to 2.2 in the row agree_transistor_span.
   * - 3
     - Repeated counts while test_en stays high are undefined, and a tester that changes the trim pins mid-gate reads a mix of two codes and keeps the wrong one.
     - Breaks trim_reach on the tester
     - One count per rise of test_en. The trim pins change only while test_en is low, and the tester waits 1 ms after a change before raising it.
     - The logic bench counts with the trim procedure at the codes that the model's table at tt gives (16, 17, then 16 again as the neighbour across the target), then at codes 0 and 31, with every code changed while test_en is low and 1 ms of wait.

Review of the first build
-------------------------

The first build, every block as schematic, was read by a reviewer who had no part in it and run at the crossings of the specification's ranges. Each case below holds, and its fix is in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - en rises while vref is still 0 V, and vref arrives 100 us later. Both comparator outputs are low, the latch sits at q = qb = 1, and rsta was built from qb, so both capacitors were released, charged to vdd and clk stopped at tt, ss and ff.
     - Breaks function
     - Both resets are built from q (rsta through an inverter of q), so exactly one capacitor is held whatever the comparators do.
     - The startup bench (vref 100 us after en), startup_supply (vdd ramped from 0 V with en tied to it) and startup_supply_vref (vdd ramp, then vref), each a row at all five corners. A stopped clk fails the measure and voids the run. With the old latch the first and third fail at tt.
   * - 11
     - Where the MOS and passive corners cross, f(16) ran at 42.1 kHz (ss with bcs) and 20.9 kHz (ff with wcs). The threshold branch moved with one NMOS threshold, and after trim at ff with wcs code 31 was only 4.4% inside the 2% band.
     - Breaks trim reach at a crossing
     - The branch drop is now VEB of a pnpMPA with no threshold left in it, and the branch resistor is rppd like the ladder. The reference is 82.2 to 101.3 nA over all five corners against 90.8 nA at tt. The trim law reaches x0.651 to x1.51 from code 16.
     - Corners ss_bcs and ff_wcs of signoff/shuteye.toml, where trim_reach, drift and every other row are judged.
   * - 12
     - After trim at ff the frequency fell monotonically from +2.2% at -20 C to -3.5% at 70 C.
     - Risk to drift
     - Same fix as case 11. Both parts of the reference now follow one resistor type, so the temperature balance holds at every corner (0.25 to 0.41% over -20 to 70 C, reference alone).
     - drift at all five corners; ref_temp.
   * - 13
     - 0.5/5 um mirror units near 1 nA have about 8% current sigma, so the top step was 3.91 +/- 0.22% and the span 2.213 +/- 0.018 against 4% and 2.2.
     - Risk to trim step and span
     - Four diode-side bits on a base of 59 units and the MSB on the charging side (28 + 15 units), with 1/10 um units. Nominal largest step 3.39%, span 2.317.
     - trim_law over the 8 mismatch samples at tt in CI (rows trim_law_step and trim_law_span), and at the other corners once outside CI on the schematic core.
   * - 14
     - A model that takes C from the MIM alone runs about 2.6% fast, since the ramp node carries about 26 fF more.
     - Breaks model agreement
     - The model bench fits one effective capacitance from the ramps of the whole oscillator at codes 0, 16 and 31 with the core extracted (1065 fF at tt), and the delay from the same runs. The drawn core adds about 75 fF on each charging output.
     - agree at every corner, codes 0, 16 and 31 fitted and 8 and 24 not.
   * - 15
     - With shuteye_core listed beside its own children, a drawn core could silently not be the one simulated.
     - Risk that extracted rows run on the schematic
     - signoff/shuteye.toml lists shuteye_core as one drawn cell with its layout and extracted netlist, beside the other leaf blocks, and nagata_ref and trim_mirror are no longer listed.
     - The netlists folder of each run holds shuteye_core.spice, the extracted core, and no schematic of it.
   * - 16
     - In a 30-sample mismatch run of osc at tt, 3 runs failed the operating point in every stepping method and stopped.
     - Breaks mismatch rows by numerics
     - The four sg13g2_dfrbp_1 flip-flops that load clk had RESET_B tied high, so their latches left the operating point a choice of states. With the first build's circuit samples 2, 27 and 29 of 30 failed, and all 30 ran once each flip-flop's slave latch starts at 0 by .ic in the benches.
     - The same 30-sample run of the operating point and the first 30 us (study decks, not kept); every mismatch row.
   * - 17
     - At every capacitor reset vref dipped by about 108 mV at the pin through the bench's 100 kohm.
     - Risk to the always-on domain
     - An RC of 100 kohm of rhigh and 5 pF of cap_cmim ahead of both comparators. A larger resistor moved the threshold by the charge returned through it (1 Mohm gave -0.42% of frequency).
     - osc prints vref_dip_mv, held to 10 mV at every corner (row vref_dip).

Review of the revised trim law and reference
--------------------------------------------

The revised trim law and the VEB branch were read by one reviewer who had no part in them, given only the specification and the plan. Its faults and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The plan's branch figures did not match the pnpMPA at the 6 nA of the stack. With both NMOS bulks on vss the follower drop is VEB less VT ln of the density ratio, about 0.54 V falling 2.2 mV/K, so over rhigh the branch falls about 15% from -20 to 70 C, not 31%, and the planned 45 : 55 weighting leaves -3.7% at -20 C.
     - Risk to drift
     - The weighting was set from simulation, not from the plan's figures. With the branch resistor in rppd the branch falls about 45%, and the sum carries 57% of iref.
     - ref_temp and drift at all five corners.
   * - 2
     - The sum follows rppd (+/-10%) and the branch followed rhigh (+/-25%), so the temperature balance tilts with the resistor corner, by about +/-1.2%.
     - Risk to drift at bcs
     - The branch resistor is rppd (22,000 um), as the review proposed. The tilt left is under 0.2%.
     - drift at all five corners.
   * - 3
     - The reference departs from the specification's temperature compensation by output lengths, and the MSB on the charging side is not a binary weight.
     - No row
     - The cell study showed that no output length of 1 um or more has the opposite sign, and shorter ones move with the corners (the Nagata cell study page). A linear 5-bit law cannot give both a 4% step and a 2.2 span with room for mismatch, so the MSB scales the charging side instead. Both departures are stated in the README.
     - The cell study; trim_law.
   * - 4
     - The vref limit sits at the pin, while the threshold is the node inside the RC, which sees more.
     - Risk to drift
     - The filter's resistor is kept at 100 kohm so that the charge flowing back during a ramp moves the threshold by about 0.5 mV (-0.04% of frequency), and the RC of 0.5 us settles well inside the 15 us half period.
     - osc frequency at tt, and drift.
   * - 5
     - The trim command took one count and no code, while the procedure needs the code of each count and a second count at the neighbour.
     - No row
     - shuteye.trim takes repeated --count and --code pairs, predicts from the first, and keeps the closer of the later ones.
     - tests/test_trim.py.

Review of the landed design
---------------------------

With every row of the specification met on the extracted core, the landed design was reviewed by reading its netlists, benches and documents, and by runs outside CI on a clean clone. These are the cases that review found, and the plan beyond the specification that followed from them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - en driven high at 1.2 V by the always-on logic read as low at 3.0 V, so clk never started, and the latch and one enable inverter drew 57 uA at tt. Each trim pin at 1.2 V added a half-on inverter.
     - Breaks function and current for every integrator
     - en and trim0 to trim4 enter through one up_shifter each (sg13_hv, a latch with NMOS keepers and a clear, no static current), and every bench drives them from vddl-level sources through 10 kohm.
     - osc, settle, standby, the start-up benches and every other bench of signoff/shuteye.toml, at every corner. The up_shifter bench and its rows.
   * - 19
     - en falling 20 ns after a rising clk edge left a 20 ns high phase, and the first periods after en were 27 to 44% short.
     - Runt clock into the always-on logic
     - clock_gate (sg13_hv, on vdd ahead of the level shifter) holds clk low until the third rising edge of the latch, and ready rises with the first clean edge. A falling en is held off until the high phase ends. The count is cleared while the oscillator is off and until the bias is up, so a supply ramp with en high starts it from zero too.
     - clean_clock at every corner (en falling at 1%, 50% and 99% of a high phase and en rising), with rows on the shortest phase and on edges after en low has taken effect.
   * - 20
     - The kit varies rhigh and rppd independently, and at the 3-sigma ratios (rhigh 1700 with rppd 248, rhigh 1078 with rppd 270) ref_supply read up to 1.06% at ff and 1.97% in the worst of 8 samples.
     - Margin on ref_supply gone at 3 sigma of the ratio
     - The ladder taps, output widths and branch were fitted again over both splits, supply, temperature and the corners, which brought the nominal change over the splits to 0.43 to 0.59% (extracted core). Over 8 samples one value of 40 still reads 1.60% at tt against 1.5%, from mismatch of M1 against the output cells. Two further attempts were studied on the schematic (wider input and outputs, and a feed of rppd), and the row stands in signoff/pending with all three (design notes, Mismatch against the splits).
     - ref_supply and ref_temp run both splits themselves by alterparam on the extracted core, at every corner over 8 samples (rows ref_supply_split, pending, and ref_temp_split).
   * - 21
     - Drift was signed off on nominal parts only, while mismatch of M1 against the output cells moves the temperature balance part by part.
     - Risk to drift on silicon
     - The drift bench was run over mismatch at tt with a seed other than CI's (seed 7), and the worst sample stands in the datasheet beside the nominal figure: drift 1.79 to 2.32% over the 8 samples against 1.89% nominal, trim error 0.06 to 0.95%, codes 15 to 18.
     - That run, outside CI (design notes, Refit over the splits).
   * - 22
     - The up-shifter's hardest case is ss, -20 C, vdd 3.6 V against vddl 1.08 V, with 0.38 V of overdrive on the input pair against 2.9 V on the latch PMOS.
     - Breaks function at a supply combination
     - The pair is 2/0.6 um against 0.3/10 um latch loads, so the pair wins by a wide margin at that corner.
     - The up_shifter bench, which sweeps vdd from 2.2 to 3.6 V at every corner with that corner's vddl over 8 samples (rows up_shifter_high, up_shifter_low, up_shifter_static and their mismatch rows).
   * - 23
     - With vdd up and vddl at 0 V, or vddl lost while running, both inputs of a cross-coupled shifter are 0 V, so it keeps any state and en may land high.
     - Breaks standby and power sequencing
     - vddl_sense pulls dead up by one bias unit while the core runs without vddl, holds it at vdd once raised, and clears every shifter and clk. A first version let dead stop at 0.83 V, which left a trim shifter fighting its clear with 1.2 uA (design notes).
     - sequencing_up (vdd ramped with vddl at 0 V and no .ic on the shifters) and sequencing_drop (vddl lost while running), at ss and ff over 8 samples, with rows on current, en and clk. sequencing_drop is met at both corners and sequencing_up at ff; at ss ngspice stops sequencing_up in 5 of 8 samples during the vdd ramp, so those rows stand in signoff/pending (design notes, Supply ramp at ss, still open).
   * - 24
     - With vref gone the latch sits at q = qb = 1, so a high phase never ends, and an en that waits for it never acts: 0.41 uA instead of the standby figure.
     - Breaks standby in a shut-down order
     - The clock gate ends a high phase that lasts too long from the ramps themselves (a ramp charging well past the threshold), a bound that does not depend on vref.
     - vref_loss at every corner (vref to 0 V at 0.5 ms, en low at 0.6 ms, clk low and the current under 10 nA by 0.8 ms).
   * - 25
     - A clock gate of standard cells on vddl would leak about 19 nA per flip-flop at ff and 70 C.
     - Breaks standby at ff
     - The gate and its state are sg13_hv devices on vdd.
     - standby at every corner with the gate in.
   * - 26
     - Whole-oscillator drift at two resistor ratios would add about 46 minutes to CI.
     - Breaks the CI time
     - The splits run as DC sweeps of the extracted core, since the ratio moves the frequency only through the reference current.
     - The timed clean-clone CI run.
   * - 27
     - A vdd step while running shortened the period in which it landed by 4.5% for 3.0 to 3.3 V and 13.7% for 2.2 to 3.6 V at tt.
     - One short period on a supply transient
     - The drawn core kept vdd tracks away from the bias lines, ramps and stack nodes, the bias-line MIMs have vdd on their lower plate, and a 0.26 pF MIM from vdd to the cascode's source cancels the charge that a step pushes into iref (design notes, Supply step).
     - supply_step at every corner, with a row of 1% on the 0.3 V step and the 2.2 to 3.6 V step printed beside it.
   * - 28
     - Documents said clk stops with vref lost and en high. The comparators resolve near 0 V, so it runs 8 to 12 times nominal, and case 24 does not arise.
     - Misleads integrators
     - Documents corrected, circuit unchanged.
     - No CI bench.
