# shuteye-clock datasheet

shuteye-clock is a 32.768 kHz relaxation oscillator for the always-on domain of a microcontroller on IHP SG13G2. It runs from a 2.2 to 3.6 V supply over -20 to 70 C, draws about 0.41 uA from both supplies at 3.0 V and 27 C (0.45 uA with the idle test-mode logic), and is trimmed in one tester insertion through a count-based test mode. The charging current comes from a summed Nagata peaking reference with a VEB branch, which holds it flat over supply and temperature, so a part trimmed once at 3.0 V and 27 C changes by at most 1.93% over the whole range at the five corners (drift bench, extracted core, the CI run below).

```
 vdd 2.2..3.6 V     en, trim[4:0] (vddl levels)
   |                    |
   |              up_shifter x6 <-- vddl_sense (clears them while vddl is absent)
   |                    | en_vdd, trim_vdd
   |              clock_gate --> run
 +-v--------------------v-------------------+
 | shuteye_core (drawn)                     |
 |  nagata_ref --> trim_mirror              |--vbp, vbc, vbcm--> comparators
 +----------------------+----------+--------+
                       icha       ichb
                        |          |
          timing_cap A -+          +- timing_cap B  <-- rsta, rstb
                        |          |
 vref 0.6 V --> vref_filter --> comparator A   comparator B
                        | set_n    | reset_n
                        +-> sr_latch <-+--> rsta, rstb
                               | q
                          clock_gate (start count, end of high phase)
                               | gated, open
                        level_shifter x2 (vddl 1.2 V)
                               | clk, ready
                 shuteye_testmode <-- tck, test_en, rst_n
                               | sdo, sdo_valid
```

Two 1 pF MIM capacitors are charged in turn. When a ramp passes vref, its comparator sets or resets the latch, which discharges that capacitor and releases the other. The latch output is shifted to vddl and is the clock. The period is T = 2 (Ceff vref / Ich + td), where Ich is the trimmed charging current, Ceff the capacitance of the ramp node (about 1.07 pF) and td the delay from a crossing to the other ramp's release (about 0.9 us at mid trim). The comparators are biased from the same mirror as the charging sources, so td scales with 1/Ich, and the frequency follows the trimmed current.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 2.2 to 3.6 V | analog supply and ground |
| vddl | supply | 1.08 to 1.32 V | clock output and test-mode logic |
| vref | input | 0.6 V, source impedance up to 100 kohm | threshold, from the always-on reference. It is filtered inside the IP (100 kohm, 5 pF). |
| en | input | vddl levels | high runs the oscillator. Low stops it at the end of the current high phase of clk, and clk is then low. |
| trim0..trim4 | input | vddl levels, static | trim code, 16 at mid. Change only while test_en is low. |
| clk | output | vddl levels | the clock, low from en until the period is final |
| ready | output | vddl levels | rises with the first clean rising edge of clk after en, falls when en low has taken effect |
| rst_n, test_en, tck | input | vddl levels | logic reset (active low), test mode, tester clock (1 MHz) |
| sdo, sdo_valid | output | vddl levels | count, MSB first, and its strobe |

Each of en and trim0 to trim4 enters through an up-shifter of its own (sg13_hv devices on vdd, an input inverter on vddl and a latch with no static current). The testbenches drive them from vddl-level sources through 10 kohm. While vddl is absent, or falls while the oscillator runs, every shifter is cleared, so en reads low, the oscillator stops and clk and ready are pulled low. The testbenches load clk with the clock inputs of four sg13g2_dfrbp_1 (each an sg13g2_inv_1 into another, the devices behind the clock pin) and 20 fF of wire, and ready with one sg13g2_inv_1 input and 10 fF. The supply-ramp benches put the four clock pins in as 12 fF.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 2.2 | 3.0 | 3.6 | V |
| vddl | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 70 | C |
| vref | | 0.6 | | V |
| vref source impedance | | | 100 | kohm |
| tck (test mode only) | | 1 | | MHz |

## Electrical characteristics

Every figure in the table comes from the `signoff run` of signoff/shuteye.toml in CI (the CI run on a clean clone of this tree, 62 minutes on 8 cores), with the core (nagata_ref and trim_mirror) drawn and extracted and the other blocks as schematics with estimated wire loads, in ngspice with the kit's models, unless its Source says otherwise. Typ is tt (3.0 V, 27 C). Min and Max are taken over tt, ss (2.2 V, -20 C, wcs passives), ff (3.6 V, 70 C, bcs passives), ss_bcs (ss with bcs passives, 2.2 V, -20 C) and ff_wcs (ff with wcs passives, 3.6 V, 70 C).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Frequency, untrimmed | code 16 | 26.61 | 32.26 | 40.22 | kHz | osc, extracted core |
| Frequency error after trim | trimmed at 3.0 V, 27 C |  | 0.71 | 1.35 | % | drift, extracted core |
| Frequency change after trim | -20 to 70 C, 2.2 to 3.6 V |  | 1.89 | 1.93 | % | drift, extracted core |
| Same, over 8 mismatch samples | tt, seed 7, outside CI | 1.79 | 1.89 | 2.32 | % | drift (signoff sim --samples 8 --seed 7), extracted core; Typ is the nominal part |
| Trim range, relative to code 16 | codes 0 and 31 | 0.651 |  | 1.508 |  | trim law |
| Largest trim step | adjacent codes |  | 3.39 | 3.61 | % | model, corners and 8 mismatch samples at tt, ss and ff |
| Trim span, f(31) / f(0) |  | 2.298 | 2.314 |  |  | model, corners and 8 mismatch samples |
| Duty cycle |  | 50.00 | 50.01 | 50.01 | % | osc, extracted core |
| Supply current, vdd | running, code 16 | 0.314 | 0.406 | 0.558 | uA | osc, extracted core |
| Supply current, vddl | running, clk loaded by four clock inputs and 20 fF | 0.002 | 0.005 | 0.026 | uA | osc, schematic level shifter and load |
| Supply current, test-mode logic idle | vddl, test_en low, tt only (ff and 70 C below the table) |  | 40.6 |  | nA | flow, typical Liberty |
| Total supply current | running, idle logic included, tt only (ff and 70 C below the table) |  | 0.451 |  | uA | osc and flow |
| Current with en low | both supplies, clk load on its own supply | 0.16 | 0.22 | 1.37 | nA | standby, transient, extracted core |
| Start-up from en | en to the first clean clk edge | 138 | 189 | 251 | us | settle, extracted core |
| First clk period after en | against the final period |  | 0.0010 | 0.0121 | % | settle, extracted core |
| Period error 1 ms after en | against the final period |  | 0.0000 | 0.0040 | % | settle, extracted core |
| Start-up from power-on | start of a 100 us vdd ramp to the first clean clk edge, en high | 133 | 194 | 237 | us | startup_supply, extracted core; ngspice stops at ff_wcs |
| Shortest clk phase | from en to en low taken effect | 49.99 |  |  | % of the period | clean_clock, extracted core |
| Disable current with vref lost | 0.2 ms after en low |  | 0.19 | 1.71 | nA | vref_loss, extracted core |
| Period change from a vdd step | 0.3 V in 1 us, code 16 |  | 0.23 | 0.75 | % | supply_step, extracted core |
| Same | 2.2 to 3.6 V in 1 us |  | 3.37 | 8.18 | % | supply_step, extracted core |
| vref disturbance at the pin | 100 kohm source |  | 2.87 | 3.68 | mV | osc, extracted core |
| Reference current change | 2.2 to 3.6 V |  | 0.58 | 0.58 | % | ref_supply, extracted core |
| Same, over 8 mismatch samples | every corner |  |  | 1.29 | % | ref_supply, extracted core |
| Same, at the resistor splits | rppd/rhigh at 0.76 and 1.31, codes 0, 16, 31 |  | 0.59 | 0.59 | % | ref_supply, extracted core |
| Same, at the splits over 8 mismatch samples | every corner |  |  | 1.61 | % | ref_supply, extracted core (pending row, 1.5%) |
| Charging current span over temperature at the splits | -20 to 70 C, code 16, 8 mismatch samples |  |  | 0.83 | % | ref_temp, extracted core |
| Period jitter, rms | code 16 | 15.4 | 19.0 | 22.8 | ns | jitter, estimate from .noise (make jitter), extracted core, landed design before the pins and the gate |
| Model against transistors | codes 0, 16, 31 fitted, 8 and 24 not |  | 0.053 | 0.125 | % | agree |
| Count at 32.768 kHz | 1024 periods, tck 1 MHz |  | 31250 |  |  | logic, RTL in Icarus |
| Logic setup slack | slow and fast Liberty, 5% derate | 478.6 |  |  | ns | flow, routed |
| Logic hold slack | slow and fast Liberty, 5% derate | 0.12 |  |  | ns | flow, routed |

The vddl current of the osc bench includes the clock inverters of its clk load but not the leakage of the flip-flops behind them. The test-mode logic holds 38 flip-flops, which leak far more at ff and 70 C than at tt. At ff, 3.6 V and 70 C (vddl 1.32 V, code 16) the osc deck with a synthesised netlist of the idle test-mode logic on vddl (test_en low, rst_n high, clk running) drew 1.495 uA from both supplies, 0.93 uA of it in the logic (run outside CI, core extracted, deck not kept). The jitter is an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient: it sums the noise of the charging current over a ramp, of the comparator over the window in which the ramp crosses its linear range, of the capacitor reset and of vref's filter, each turned into time by the ramp's slope, over two independent half periods. Over 1024 periods it adds about 0.6 us rms to a count, under one count of tck.

## Trim procedure and test-mode timing

The frequency is proportional to N(k)/U(k), the charging units over the diode units of the trim mirror at code k. The diode side holds a base of 59 units and groups of 2, 4, 8 and 16 units on trim0 to trim3, which are on while their bit is low. trim4 adds 15 units to the 28 of each charging output. The law gives 0.651 of the mid-code frequency at code 0 and 1.508 at code 31, with steps of at most 3.39%.

A tester trims the part in one insertion:

1. Set code 16, wait 1 ms, raise test_en and read the 16-bit count on sdo. With tck at 1 MHz the count is 1024 / f in us, and 31250 at 32.768 kHz.
2. `python -m shuteye.trim --count N --periods 1024 --fref 1e6` predicts the code.
3. Lower test_en, set that code, wait 1 ms and count again. Then count at its neighbour across 32.768 kHz: the next code up if the count was above 31250 (the clock is slow), the next code down otherwise.
4. Give all three counts to the tool (`--count N1 --code 16 --count N2 --code K2 --count N3 --code K3`). It prints the code to keep, the one whose count lies closer to 31250.

A count of 65535 means that no count was made: the clock did not start, ran below about 15.6 kHz, or the gate did not open within 65535 tck cycles. The tool rejects it.

| Event | Timing |
|---|---|
| Gate opens | first rising clk edge after test_en rises (rst_n high) |
| Gate closes | 1024 rising clk edges later |
| sdo_valid rises | 2 to 3 tck cycles after the gate closes |
| Each bit | changes just after a rising tck edge, sampled by the tester on the falling edge |
| sdo_valid falls | after 16 bits; then sdo and sdo_valid stay low until test_en falls and rises again |
| No gate opens | 65535 is sent from the 65535th tck cycle after test_en rises |
| Abort (test_en or rst_n low) | sdo and sdo_valid go low at once, and both clock domains are cleared |

Each rise of test_en starts exactly one count. Both clocks are gated off while test_en is low, so the idle logic draws only leakage.

## Curves

Frequency change after trim at every corner, against temperature at 3.0 V and against supply at 27 C, from the drift bench of the CI run on a clean clone, 62 minutes on 8 cores:

![Drift after trim](plots/drift.png)

The trim table of the model at every corner, with its parameters from the block runs at that corner (model bench, the CI run on a clean clone, 62 minutes on 8 cores). `make trim-table CORNER=ss` prints one of them.

![Trim table](plots/trim_table.png)

One Nagata cell of the reference: its output current against its input current for three output lengths at -20, 27 and 70 C, and the input current at which the -20 C and 70 C curves cross, against output length (schematic, benches/nagata_cell.sp at tt, ss and ff by `make nagata`, doc/nagata_cell.md):

![Nagata cell](plots/nagata_peak.png)

![Temperature-fixed point](plots/nagata_fixed_point.png)

The drawn core, 316 x 310 um (`make layout-plot`, from the drawing that the CI run extracted):

![Core layout](plots/core_layout.png)

## Stability and start-up

No block is a feedback amplifier. The comparators run open loop, the latch is a bistable, and the mirror and the reference have no loop with gain, so no stability margin applies. The reference is fed from the supply through its rhigh resistor, so it has a single operating point and needs no start-up circuit. Start-up is shown by these benches, each at tt, ss, ff, ss_bcs and ff_wcs, with the core extracted:

| Bench | Sequence | Shows |
|---|---|---|
| settle | en rises at 20 us with vdd and vref present | first clk edge within 1 ms, and the period 1 ms after en within 2% of its final value |
| startup | en rises while vref is 0 V, vref arrives 100 us later | clk runs at 16.4 to 65.5 kHz late in the run |
| startup_supply | vdd ramps from 0 V in 100 us with en held high, vref present | the same, and the first clk edge from the start of the ramp |
| startup_supply_vref | vdd ramps with en held high, vref arrives 100 us later | the same |
| sequencing_up | vdd ramps with vddl at 0 V, vddl arrives 300 us later | en reads low and the current stays under 10 nA while vddl is absent, then clk starts |
| sequencing_drop | vddl falls to 0 V while the oscillator runs | en low, clk low and under 10 nA 300 us later |

The clock gate holds clk low from en until the third rising edge of the latch, when the period is final, and ready rises with that edge. Its count is cleared while the oscillator is off and until the comparators' bias is up, so a part powered up with en already high counts from zero as well. The first clk period after en is within 0.013% of the final one at every corner, against 27 to 44% short before the gate, and the first clean edge comes 138 to 251 us after en, most of it the reference and its bias lines charging at nA levels (settle, the CI run). ngspice stops some supply-ramp runs (startup_supply at ff_wcs, sequencing_up at ss in 5 of 8 samples); see Limitations.

## Disable timing

en low takes effect at the end of the current high phase of clk, so the last high phase is whole, and clk and ready are low from then on. The wait is at most one half period (about 15 us at 32.768 kHz) and 18.6 us at the slowest corner (clean_clock, en falling 1% into a high phase, the CI run). If vref is lost while en is high, clk does not stop. Each released ramp trips its comparator at once, and clk runs far faster than nominal until en falls: 269.6 kHz at tt against 32.26 kHz before the loss, and 329 and 316 kHz at ss and ff (the vref_loss deck started enabled, vref stepped to 0 V in 1 us at 0.1 ms and en low at 0.2 ms, run outside CI, core extracted, deck not kept). en low still stops it at the end of a high phase, 0.75 us after en at tt in that run. With vref stepped to 0 V at 0.5 ms and en low at 0.6 ms, the last fall of clk comes within 1.4 us of en low and the current is 0.13 to 1.71 nA by 0.8 ms (vref_loss, the CI run).

| Case | Shortest clk phase | clk edges after en low has taken effect |
|---|---|---|
| en falling at 1%, 50% and 99% of a high phase, and en rising | 49.99% of the period at every corner | none |

## Limitations

- The supply reaches 3.6 V, while the kit rates the gates of its 3.3 V devices at 3.3 V (for full-swing gates, at lengths of at least 0.6 um for NMOS and 0.5 um for PMOS). Every device whose gate swings the full supply is drawn at those lengths or longer, but the models' safe-operating-area check is off and no bench judges gate stress, so operation from 3.3 to 3.6 V stands as an open limitation.
- The specification asks for the reference's temperature compensation to come from the output lengths of the Nagata cells. The cell study (doc/nagata_cell.md) found no output of 1 um or longer whose temperature coefficient has the other sign, and shorter outputs move with the MOS corner by up to 2.3 times. The compensation comes instead from a VEB branch beside the Nagata sum, which carries about 43% of the reference current.
- The clock jitter is an estimate from .noise at the crossing, since ngspice has no periodic noise analysis and its devices are silent in transient. No transient noise run checks it.
- The model has no supply or temperature dependence. Its parameters hold at the corner, supply and temperature of the block runs that made them, and it models the disabled state only as en gating the ramps and the latch. It has no ready pin and no clock gate: its clk runs from the first ramp after en and stops as soon as en falls.
- The test-mode logic releases its clock domains with no reset synchroniser, so that the gate opens on the first clk edge. Only the gate register, and the lowest count bit on the tck side, can go metastable at release, and each has a whole clock period to settle. The routed logic's worst hold slack is 0.12 ns at the fast corner with the 5% derate.
- A simulation of the IP that starts enabled at its operating point should start each up-shifter's latch (x and xb) in the state of its pin, and the clock gate's run and bias_up at vdd, by .ic, as the benches do. Left free, these latches made the operating point fail at ss, ff and tt in every stepping method (design notes).
- The up-shifters were simulated with their inputs at 0 V and at the corner's vddl (1.08 to 1.32 V) through 10 kohm, at every vdd from 2.2 to 3.6 V. No input threshold has been characterised, so drive en and the trim pins rail to rail in the vddl domain.
- Every row of the specification is met at every corner in the CI run. Four items stand in the pending list. The drawn core is 316 x 310 um (97,824 um2, signoff/core.toml) against the plan's target of 200 x 200 um, which is a target of the plan and not a limit. The project's own row on the reference's change over supply at the resistor splits (1.5%) reads 1.61% at tt, sample 5 (code 31, rppd/rhigh at 1.31 of typical), and 1.501% in the same sample at ss and ss_bcs, three of 40 values above the limit, from mismatch of the reference's input transistor against its output cells. Three attempts are recorded in the design notes, and a feed of rppd, the best of them on the schematic, is left for a later drawing. The project's own rows on power-up with vddl absent (sequencing_up) and on start-up from a supply ramp (startup_supply) are not judged at ss and at ff_wcs, because ngspice stops those runs with 'timestep too small' during the vdd ramp, in 5 of 8 samples at ss (-20 C) and at ff_wcs (70 C). With a 100 ns step limit the stopped sequencing samples tried ran and met every row. A top-level simulation of a supply ramp should use such a step limit until the cause, the clock gate's count latches switching together near 0.6 V, is mended (design notes, Supply ramp at ss, still open).
