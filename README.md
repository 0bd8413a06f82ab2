# shuteye-clock

shuteye-clock is a 32.768 kHz relaxation oscillator for the always-on domain of a microcontroller on IHP SG13G2. It runs from 2.2 to 3.6 V over -20 to 70 C and draws 0.45 uA at 3.0 V and 27 C, idle test-mode logic included (osc bench on the extracted core and flow bench, Results). Two MIM capacitors are charged in turn by a current from a summed Nagata peaking reference, trimmed by a 5-bit cascode PMOS mirror. Each ramp is compared with an external 0.6 V reference, filtered inside the IP, and an SR latch swaps the capacitors at every crossing. The latch output is shifted to the 1.2 V logic supply and is the clock. A count-based test mode lets a tester trim the part in one insertion.

```
 vdd 2.2..3.6 V     en, trim[4:0] (vddl levels)
   |                    |
   |              up_shifter x6 <-- vddl_sense (clears them while vddl is absent)
   |                    | en_vdd, trim_vdd
   |              clock_gate --> run
 +-v--------------------v-------------------+
 | shuteye_core                             |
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
```

The datasheet for a designer who integrates the IP is doc/datasheet.md.

## Design

The reference sums five Nagata cells on the taps of one rppd ladder, fed from vdd through 27 Mohm of rhigh, so the sum is flat over supply. That sum rises with temperature as n VT does, and it carries about 57% of the reference current. The rest comes from a VEB branch: an NMOS follower on a pnpMPA and an NMOS diode leaves about 0.5 V, VEB less a few VT, across 21,930 um of rppd, and that current falls with temperature. The two are weighted so that the slopes cancel, and since both follow rppd, the balance holds at every resistor corner. The specification asks for the temperature compensation to come from the choice of output lengths. The cell study (doc/nagata_cell.md) showed that no output of 1 um or longer has a temperature coefficient of the other sign, and that shorter outputs move with the MOS corner by up to 2.3 times, so the compensation comes from the VEB branch instead.

The trim mirror takes the reference current into its diode side, a base of 59 units and four groups of 2, 4, 8 and 16 units on trim0 to trim3 that are on while their bit is low. The MSB, trim4, adds 15 units to the 28 of each charging output, and the same split to the comparators' bias through the switched line vbcm, so their delay keeps scaling with the charging current. The frequency is proportional to N(k)/U(k) and rises with the code:

| Code | Diode units U | Charging units N | Frequency, relative to code 16 |
|---|---|---|---|
| 0 | 89 | 28 | 0.651 |
| 15 | 59 | 28 | 0.982 |
| 16 | 89 | 43 | 1 |
| 31 | 59 | 43 | 1.508 |

The largest step is 2/59 = 3.39%, the step from 15 to 16 is 1.81%, and the span is 2.317 in the ideal. A linear 5-bit law on one side of the mirror cannot meet a 4% step and a 2.2 span with room for mismatch (it gives a span of at most 1 + 31 times its step), which is why the MSB acts on the charging side.

The drawn core (nagata_ref and trim_mirror) is laid out by layout/core.py on the kit's PCells and described in doc/core_layout.md. Every bench simulates it extracted.

en and trim0 to trim4 are vddl-level inputs. Each enters through an up_shifter of its own (circuits/up_shifter.spice), an input inverter on vddl driving an NMOS pair into a PMOS latch with NMOS keepers on vdd, which draws no static current. While vddl is absent every shifter holds whatever state the ramp left, so vddl_sense clears them all: one bias unit lifts a node named dead whenever the core runs without vddl, a weak feedback holds it at vdd once raised, and a live vddl releases it. The oscillator then stops, and clk and ready are pulled low.

The clock gate (circuits/clock_gate.spice) sits between the latch and the level shifter, on vdd and in sg13_hv devices only. A run latch, not en, enables the core and the latch, and it holds on after en falls until q falls, so the last high phase of clk is whole. A timeout ends that wait when a ramp climbs far past any normal peak, as it would if the latch stopped at q = qb = 1. clk stays low until the third rising edge of q after en, by when the period is final, and ready (through a second level shifter) rises with that edge and falls when en low has taken effect.

The behavioural model (model/shuteye_osc.va, compiled by OpenVAF) has the IP's pins except ready, and it leaves out the clock gate: its clk runs from the first ramp after en and stops as soon as en falls. Two ramps charge an effective capacitance with the charging current of the selected code, a comparator 1 mV wide compares each with vref, a lag of three stages gives the full delay from a crossing to the other ramp's release, and the latch is a bistable state with stable points at 0 and 1. So the model has no events, and it runs in ngspice or any simulator that loads OSDI. Its parameters come from block runs that the model bench makes at the same corner and mismatch sample: both charging outputs at all 32 codes with the outputs held at 0.3 V, and the whole oscillator on transistors at codes 0, 16 and 31. The reference current enters the model through those 32 currents, since it reaches the mirror's diode inside the drawn core with no pin of its own. From the ramps of the three transistor runs the bench fits one effective capacitance (the DC current over the ramp's slope) and a delay td = td_fixed + td_charge / Ich. The model's defaults are the fit at tt, and at any parameters it runs as T = 2 (Ceff vref / Ich + td) within 0.01% (tests/test_model.py). `make trim-table CORNER=ss` writes its code-to-frequency table at a corner.

## Results

The figures below come from the `signoff run` of signoff/shuteye.toml in .ci/run on a clean clone of this tree (62 minutes for the whole of CI on 8 cores, 423 CPU-minutes), unless the Run column says otherwise. The core (nagata_ref and trim_mirror) is drawn and extracted, with its unit transistors merged, and the other blocks are schematics with estimated wire loads, in ngspice with the kit's corner models. Rows named Model come from the Verilog-A model with its parameters from that corner's block runs. The corners are tt (3.0 V, 27 C), ss (2.2 V, -20 C, resistors and capacitors wcs), ff (3.6 V, 70 C, bcs), and the crossings ss_bcs (ss transistors with bcs passives, 2.2 V, -20 C) and ff_wcs (ff with wcs, 3.6 V, 70 C). The drift bench trims at 3.0 V and 27 C with each corner's process, then sweeps five temperatures and three supplies itself. The model bench runs at each corner's own supply and temperature, so its best code can differ from the code that the drift bench keeps. 'stopped' marks a run that ngspice ended with 'timestep too small' during the supply ramp; that row stands in signoff/pending (design notes, Supply ramp at ss, still open).

| Figure | tt | ss | ff | ss_bcs | ff_wcs | Limit | Run |
|---|---|---|---|---|---|---|---|
| Frequency at code 16 (kHz) | 32.26 | 27.39 | 39.14 | 40.22 | 26.61 | 26.2 to 39.3 at tt | osc |
| Duty cycle (%) | 50.01 | 50.01 | 50.00 | 50.01 | 50.00 |  | osc |
| Current from vdd (uA) | 0.406 | 0.314 | 0.558 | 0.404 | 0.420 |  | osc |
| Current from vddl, clk load's clock inverters included (uA) | 0.005 | 0.002 | 0.026 | 0.003 | 0.024 |  | osc |
| Total supply current (uA) | 0.411 | 0.316 | 0.584 | 0.407 | 0.444 | 1.5 at tt (stretch 0.8) | osc |
| Current with en low (nA) | 0.22 | 0.16 | 1.37 | 0.16 | 1.37 | 10 (own row) | standby |
| vref disturbance at the pin (mV) | 2.87 | 2.22 | 3.68 | 3.56 | 2.38 | 10 (own row) | osc |
| First clean clk edge after en (us) | 189 | 251 | 138 | 194 | 183 | 1000 (own row) | settle |
| First clk period after en, off the final one by (%) | 0.0010 | 0.0021 | 0.0121 | 0.0093 | 0.0081 |  | settle |
| Period error 1 ms after en (%) | 0.0000 | 0.0007 | 0.0020 | 0.0040 | 0.0007 | 2 | settle |
| Shortest clk phase at start and at stop (% of the period) | 49.99 | 49.99 | 49.99 | 49.99 | 50.00 | 45 (own row) | clean_clock |
| clk edges after en low has taken effect | 0 | 0 | 0 | 0 | 0 | 0 (own row) | clean_clock |
| ready against the first clean clk edge (ns) | 0.7 | 1.2 | 0.5 | 1.2 | 0.6 | 100 (own row) | clean_clock |
| Current 0.2 ms after en low with vref lost (nA) | 0.19 | 0.13 | 1.70 | 0.13 | 1.71 | 10 (own row) | vref_loss |
| Period disturbed by a 0.3 V vdd step in 1 us (%) | 0.23 | 0.58 | 0.75 | 0.25 | 0.14 | 1 (own row) | supply_step |
| Same, 2.2 to 3.6 V in 1 us (%) | 3.37 | 8.18 | 2.18 | 2.27 | 5.89 |  | supply_step |
| First clk edge from a 100 us supply ramp (us) | 194 | 237 | 133 | 189 | stopped |  | startup_supply |
| Start-up, vref 100 us after en (kHz) | 32.26 | 27.39 | 39.14 | 40.22 | 26.61 | 16.4 to 65.5 (own row) | startup |
| Start-up, vdd ramped with en high (kHz) | 32.26 | 27.39 | 39.14 | 40.23 | stopped | 16.4 to 65.5 (own row) | startup_supply |
| Start-up, vdd ramp, then vref (kHz) | 32.26 | 27.39 | 39.14 | 40.23 | 26.61 | 16.4 to 65.5 (own row) | startup_supply_vref |
| Trim code kept by the procedure | 17 | 24 | 10 | 10 | 24 |  | drift |
| Error after trim at 3.0 V, 27 C (%) | 0.71 | 0.18 | 0.88 | 1.35 | 0.30 | 2 | drift |
| Drift after trim, -20 to 70 C, 2.2 to 3.6 V (%) | 1.89 | 1.65 | 1.81 | 1.63 | 1.93 | 4 (stretch 2) | drift |
| Reference change, 2.2 to 3.6 V (%) | 0.58 | 0.52 | 0.40 | 0.22 | 0.51 | 2 | ref_supply |
| Same, worst of both resistor splits and codes 0, 16, 31 (%) | 0.59 | 0.43 | 0.44 | 0.43 | 0.44 | 1.5 (own row) | ref_supply |
| Model: frequency at code 16 (kHz) | 32.25 | 27.37 | 39.12 | 40.19 | 26.60 |  | model |
| Model: effective ramp capacitance (fF) | 1051 | 1152 | 952 | 953 | 1150 |  | model |
| Model: delay at code 16 (ns) | 923 | 861 | 936 | 646 | 1245 |  | model |
| Model: best code | 17 | 23 | 10 | 9 | 24 |  | model |
| Model: error at the best code (%) | 0.67 | 0.90 | 0.31 | 0.12 | 1.10 | 2 | model |
| Model: largest trim step (%) | 3.39 | 3.38 | 3.38 | 3.39 | 3.38 | 4 | model |
| Model: trim span | 2.314 | 2.313 | 2.312 | 2.317 | 2.308 | 2.2 | model |
| Model against transistors, codes 0, 16, 31, 8, 24 (%) | 0.053 | 0.051 | 0.125 | 0.096 | 0.035 | 2 | agree |
| Transistor span, f(31)/f(0) | 2.312 | 2.313 | 2.307 | 2.313 | 2.308 | 2.2 (own row) | agree |

The benches load clk with the clock inputs of four flip-flops and 20 fF of wire (benches/clk_load.spice: an sg13g2_inv_1 into another, the devices behind an sg13g2_dfrbp_1 clock pin), and the current from vddl includes those inverters. The flip-flops' own leakage, far larger at ff and 70 C (datasheet, Electrical characteristics), belongs to the logic that the clock drives and is not counted. The standby bench puts the load on its own supply. The test-mode logic is not in the osc bench: its idle current on vddl is 40.6 nA by the typical Liberty (flow bench, leakage and the clock gate's clk pin at 32.768 kHz), so the total at tt with the idle logic is 0.451 uA. The jitter (15.4 to 22.8 ns rms over one period at the five corners, `make jitter`) is an estimate from the landed design before the pins and the clock gate, and it was not run again. It is an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. jitter.sp takes the noise of the charging current over a ramp, of the comparator over the window in which the ramp crosses its linear range, of the capacitor reset (kT/C) and of vref's filter, each turned into time by the ramp's slope, and sums two independent half periods.

The supply-order benches ran at ss and ff over the 8 samples (the same CI run, core extracted, other blocks schematic). With vddl absent after the vdd ramp the current from both supplies was 1.26 to 1.29 nA at ff and 0.11 to 0.12 nA at ss (the three samples of eight that ngspice did not stop), with en and clk low, and clk started 143 to 249 us after vddl arrived (sequencing_up). With vddl dropped while running, the shifted en fell 41 to 56 us later, clk stayed low, and the current was 0.10 to 1.26 nA (sequencing_drop).

Over the fixed-seed mismatch run (8 samples), the worst figures were:

| Figure | tt | ss | ff | ss_bcs | ff_wcs | Limit | Run |
|---|---|---|---|---|---|---|---|
| Model: error at the best code (%) | 0.97 | 1.21 | 1.27 | | | 2 | model |
| Model: largest trim step (%) | 3.56 | 3.61 | 3.53 | | | 4 | model |
| Model: least trim span | 2.301 | 2.298 | 2.301 | | | 2.2 | model |
| Reference change, 2.2 to 3.6 V (%) | 1.26 | 1.29 | 0.85 | 0.85 | 1.15 | 2 at tt | ref_supply |
| Same, worst of both resistor splits and codes 0, 16, 31 (%) | 1.61 | 1.50 | 1.20 | 1.50 | 1.20 | 1.5 (own row, pending) | ref_supply |
| Charging current span, -20 to 70 C, code 16 (%) | 0.60 | 0.54 | 0.61 | 0.38 | 0.57 | | ref_temp |
| Same, worst of both resistor splits (%) | 0.80 | 0.59 | 0.76 | 0.76 | 0.83 | 1.5 (own row) | ref_temp |
| Largest trim step of the core's charging current (%) | 3.57 | | | | | 4 (own row) | trim_law |
| Least trim span of the core's charging current | 2.296 | | | | | 2.2 (own row) | trim_law |

The test-mode logic and its flow:

| Figure | Value | Limit | Run |
|---|---|---|---|
| Failed checks of the logic bench (60 checks) | 0 | 0 | logic |
| Count at exactly 32.768 kHz | 31250 | 31250 within 1 | logic |
| Unknown outputs after reset, RTL and gate netlist | 0 | 0 | reset |
| Routing, DRC and antenna violations | 0 | 0 | flow |
| Worst setup slack, slow and fast corners, 5% derate (ns) | 478.6 | 0 | flow |
| Worst hold slack, slow and fast corners, 5% derate (ns) | 0.12 | 0 | flow |
| Idle current on vddl, typical Liberty (nA) | 40.6 | | flow |

| Figure | Value | Limit | Run |
|---|---|---|---|
| Charging current at code 16, core alone (nA), tt / ss / ff | 43.26 / 39.70 / 48.21 | 34 to 56 (own row) | core, signoff/core.toml |
| Core area | 316 x 310 um (97,824 um2) | plan's target 200 x 200 um (pending) | signoff/core.toml |
| LU.b, farthest N+ from a tie (um) | 8.12 | 20 | make lub |

On the schematic core the osc run gives 33.44 kHz at tt, and the extracted core runs 3.9% slower, mostly from about 75 fF of wiring on each charging output. The trim law bench was also run over the 8 samples at the other corners outside CI, on the schematic core: the worst step was 3.53% (ss) and the least span 2.281 (ff_wcs). Each block's shortest bench at the crossings of the specification's ranges (slow and cold, fast and hot at 2.2 V, sf, fs and both crossings) is in doc/corner_study.md.

## Trim and test mode

A tester trims the part in one insertion. It raises test_en at code 16 and reads a count of 1 MHz tck cycles over 1024 clk periods, and shuteye.trim predicts the code from f proportional to N(k)/U(k). The tester then counts at that code and at its neighbour across 32.768 kHz, and keeps the closer one. The trim pins change only while test_en is low, and after a change the tester waits 1 ms before it raises test_en again, so the oscillator has settled at the new code.

The test-mode logic (rtl/shuteye_testmode.sv) runs on vddl in sg13g2_stdcell. Both of its clocks pass through the kit's clock gates (sg13g2_lgcp_1), which are shut while test_en or rst_n is low, so the idle logic only leaks.

| Port | Direction | Function |
|---|---|---|
| clk | input | oscillator clock |
| tck | input | tester clock, 1 MHz |
| rst_n | input | active low, clears both clock domains at once and stops both clocks |
| test_en | input | a rise starts one count, low clears both domains at once and stops both clocks |
| sdo | output | count, MSB first, low whenever sdo_valid is low |
| sdo_valid | output | high for exactly the 16 tck cycles of the shift |

| Event | Timing |
|---|---|
| Gate opens | first rising clk edge after test_en rises (rst_n high) |
| Gate closes | 1024 rising clk edges later |
| sdo_valid rises | 2 to 3 tck cycles after the gate closes, through the two-flop synchroniser |
| Each bit | changes just after a rising tck edge; the tester samples on the falling edge |
| No gate opens | 65535 is sent from the 65535th tck cycle after test_en rises |
| Count saturates | the measurement ends and 65535 is sent |
| Abort (test_en or rst_n low) | sdo and sdo_valid go low at once, with no clock edge |

Each rise of test_en starts exactly one count, and a release of rst_n while test_en is high starts one too. A count at 32.768 kHz reads 31250. Note that the gate opens on the first clk edge after release with no reset synchroniser, so only the gate register (and on the tck side the lowest count bit) can go metastable at release, and each has a whole period to settle. The RTL says so where it matters.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machine. `signoff run signoff/shuteye.toml` simulates every bench at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built, are listed in signoff/pending with their reasons, and CI prints that list.

## Use

```
make sim CORNER=tt TEMP=27 VDD=3.0   # whole oscillator, core extracted: frequency, duty cycle, supply current
make layout extract                  # draw the core, DRC, LVS, extraction, then ref_supply and drift on it
make trim-table CORNER=ss            # the model's code-to-frequency table at a corner, in build/trim_table_ss.csv
.ci/run                              # installs what the tests need, then runs make test
```

`make test` compiles the model (`make model`) and runs the Python tests, then draws and extracts the core (`make netlist`), runs `signoff run` on each configuration in signoff/, measures LU.b on the core (`make lub`), and prints signoff/pending. `make netlist` draws the core, extracts it through signoff and merges its parallel unit transistors into m= devices (layout/merge_units.py), which is the netlist that every bench of signoff/shuteye.toml simulates. Other targets are `make nagata` (the study of one Nagata cell, which has its own page in doc), `make span` (the whole oscillator at codes 0 and 31), `make comparator`, `make layout-plot` (doc/plots/core_layout.png), `make corner-study` (each block's shortest bench at the crossings of the specification's ranges, doc/corner_study.md), `make logic`, `make reset` and `make flow` (the test-mode logic's bench, reset test and flow, each in build/), `make jitter` (the jitter estimate at one corner) and `make datasheet-plots` (the datasheet's curves, from the runs that `make test` leaves in build/signoff/shuteye).

Two of the kit's rules are measured by the project as well. `make lub` runs layout/latchup.py, which measures LU.b as the rule reads (every part of an N+ area outside a well within 20 um of a substrate tie), because the kit's deck flags only an N+ area that touches no part of the 20 um zone. The wide-metal spacing rules that the specification names (0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside one wider than 0.39 um, 0.6 um past 10 um, 5 um on TopMetal2) are M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's deck with the same values, which signoff's DRC already runs, so the project writes no check of its own for them.

`python -m shuteye.trim --count 31250 --periods 1024 --fref 1e6` turns a tester count at code 16 into a trim code, and --periods and --fref default to the test mode's 1024 periods and 1 MHz. The later counts go in as more --count and --code pairs, for example `--count 33500 --code 16 --count 31240 --code 19 --count 31994 --code 18`, and the command prints the code to keep.

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top shuteye_osc |
| benches/ | ngspice testbenches |
| layout/ | the core's drawing (core.py), the LU.b measurement, the unit merge and the layout plot |
| model/ | the Verilog-A model of the oscillator |
| rtl/ | the test-mode logic |
| flow/ | the test-mode logic's configuration and constraints for the kit's OpenROAD flow, and its own timing script |
| shuteye/ | trim procedure, span measurement, and the command benches (drift, model, agree, logic, reset, flow) |
| signoff/ | the sign-off configurations (shuteye.toml for the whole oscillator, core.toml for the drawn core), the specification's limits and the pending list |
| scripts/ | plots, the trim table, the span report, the reference fit and the corner study's configuration |
| doc/ | datasheet, Nagata cell study, drawn core, corner study, design review table and design notes |
| tests/ | pytest tests, test layouts in tests/cases and the planted faults in tests/faults |
