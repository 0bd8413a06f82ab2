Design review
=============

The plan was reviewed twice before transistor work, by reading the specification and the plan and working concrete cases by hand. The table keeps each fault that held, how it was fixed, and what now covers it. Where the cover is a later step, the row says so and the item stands in signoff/pending.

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
     - M1 and every output device are 1.5 um long. The cell study shows weights within 6% over the corners for 1 um and longer.
     - benches/nagata_cell.sp at tt, ss and ff. The model rows at ss and ff are a later step.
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
     - osc at tt. The model row at ss is a later step.
   * - 6
     - A model with one fixed delay per corner shrinks the span to 2.14.
     - Breaks trim_span
     - The model is to take its delay from block runs at codes 0, 16 and 31 (see case 2 of the second review).
     - Later step (model, agree).
   * - 7
     - Delay that does not scale with Ich compresses the span, and a one-shot code prediction can land 2% off while its neighbour would pass.
     - Breaks trim_reach
     - A clamp on the comparator's first stage leaves about 20 ns of fixed delay. The trim procedure counts again at the predicted code and its neighbour across the target and keeps the closer.
     - make span at tt on the schematic (span 2.213, fixed delay 0.10 unit). The drift bench runs the procedure. tests/test_trim.py.
   * - 8
     - A stopped or slow oscillator, or en dropped mid-count, leaves sdo_valid low and the tester waiting. An abort mid-shift leaves a stale count.
     - Breaks the test mode
     - The tck domain ends the measurement itself and shifts out 65535. rst_n and test_en low clear both domains asynchronously. shuteye.trim rejects 65535.
     - tests/test_trim.py. The logic bench and reset test are a later step.
   * - 9
     - Full-swing gates see 3.6 V against the kit's 3.3 V rating, and no bench flags it.
     - Reliability, no row
     - Every full-swing gate is at least 0.6 um (NMOS) or 0.5 um (PMOS) long. The datasheet will state the rating as an open limitation.
     - Reading of the netlists in circuits/. Datasheet is a later step.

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
     - The ladder is rppd, which brings the rise to 38%. This is not enough, and a second compensation is still open. Threshold offsets from shorter outputs were tried and rejected, because their offset grows with temperature and moves with the corners.
     - The drift bench at every corner. Open, listed in signoff/pending.
   * - 2
     - A model delay scaled as td(16) U(k)/81 makes the model's span 2.216 whatever the transistors do, so trim_span would pass by construction.
     - Breaks trim_span unseen
     - The scaled-delay option is dropped. The model takes its full delay, latch and reset included, from block runs at codes 0, 16 and 31, and the agree bench must also hold the transistor span to 2.2.
     - make span prints the transistor span today (schematic). The model and agree benches are a later step, listed in signoff/pending.
   * - 3
     - Repeated counts while test_en stays high are undefined, and a tester that changes the trim pins mid-gate reads a mix of two codes and keeps the wrong one.
     - Breaks trim_reach on the tester
     - One count per rise of test_en. The trim pins change only while test_en is low, and the tester waits 1 ms after a change before raising it.
     - The logic bench must run three successive counts at different codes. Later step, listed in signoff/pending.
