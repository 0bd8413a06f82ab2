# shuteye-clock

shuteye-clock is a 32.768 kHz relaxation oscillator for the always-on domain of a microcontroller on IHP SG13G2. It runs from 2.2 to 3.6 V over -20 to 70 C and draws well under 1.5 uA. Two MIM capacitors are charged in turn by a current from a summed Nagata peaking reference, trimmed by a 5-bit cascode PMOS mirror. Each ramp is compared with an external 0.6 V reference, filtered inside the IP, and an SR latch swaps the capacitors at every crossing. The latch output is shifted to the 1.2 V logic supply and is the clock. A count-based test mode lets a tester trim the part in one insertion.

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

The clock gate (circuits/clock_gate.spice) sits between the latch and the level shifter, on vdd and in sg13_hv devices only. A run latch, not en, enables the core and the latch, and it holds on after en falls until q falls, so the last high phase of clk is whole. A timeout ends that wait when a ramp climbs far past any normal peak, as it does with vref lost and the latch at q = qb = 1. clk stays low until the third rising edge of q after en, by when the period is final, and ready (through a second level shifter) rises with that edge and falls when en low has taken effect.

The behavioural model (model/shuteye_osc.va, compiled by OpenVAF) has the IP's pins except ready, and it leaves out the clock gate: its clk runs from the first ramp after en and stops as soon as en falls. Two ramps charge an effective capacitance with the charging current of the selected code, a comparator 1 mV wide compares each with vref, a lag of three stages gives the full delay from a crossing to the other ramp's release, and the latch is a bistable state with stable points at 0 and 1. So the model has no events, and it runs in ngspice or any simulator that loads OSDI. Its parameters come from block runs that the model bench makes at the same corner and mismatch sample: both charging outputs at all 32 codes with the outputs held at 0.3 V, and the whole oscillator on transistors at codes 0, 16 and 31. The reference current enters the model through those 32 currents, since it reaches the mirror's diode inside the drawn core with no pin of its own. From the ramps of the three transistor runs the bench fits one effective capacitance (the DC current over the ramp's slope) and a delay td = td_fixed + td_charge / Ich. The model's defaults are the fit at tt, and at any parameters it runs as T = 2 (Ceff vref / Ich + td) within 0.01% (tests/test_model.py). `make trim-table CORNER=ss` writes its code-to-frequency table at a corner.

## Results

The table below is still the one of the landed design before its pins moved to the vddl domain, the clock gate went in and the reference was refitted over the resistor splits. The runs of those changes (signoff sim at each corner, core extracted) are in doc/design_notes.md, and a clean-clone CI run of them has not finished yet, so the table will be taken again from that run. Two of its rows describe behaviour that has since changed: en and the trim pins are now driven at vddl levels, and the first clk period after en is now within 0.012% of the final one instead of 27 to 44% short.

The figures below come from the `signoff run` of signoff/shuteye.toml in .ci/run on a clean clone (25 minutes for the whole of CI on 8 cores), unless the Run column says otherwise. The core (nagata_ref and trim_mirror) is drawn and extracted, with its unit transistors merged, and the other blocks are schematics with estimated wire loads, in ngspice with the kit's corner models. Rows named Model come from the Verilog-A model with its parameters from that corner's block runs. The corners are tt (3.0 V, 27 C), ss (2.2 V, -20 C, resistors and capacitors wcs), ff (3.6 V, 70 C, bcs), and the crossings ss_bcs (ss transistors with bcs passives, 2.2 V, -20 C) and ff_wcs (ff with wcs, 3.6 V, 70 C). The drift bench trims at 3.0 V and 27 C with each corner's process, then sweeps five temperatures and three supplies itself. The model bench runs at each corner's own supply and temperature, so its best code can differ from the code that the drift bench keeps.

| Figure | tt | ss | ff | ss_bcs | ff_wcs | Limit | Run |
|---|---|---|---|---|---|---|---|
| Frequency at code 16 (kHz) | 32.13 | 27.13 | 39.04 | 39.87 | 26.59 | 26.2 to 39.3 at tt | osc |
| Duty cycle (%) | 50.03 | 50.02 | 50.04 | 50.03 | 50.03 |  | osc |
| Current from vdd (uA) | 0.402 | 0.312 | 0.547 | 0.402 | 0.411 |  | osc |
| Current from vddl, clk load included (uA) | 0.010 | 0.005 | 0.091 | 0.008 | 0.087 |  | osc |
| Total supply current (uA) | 0.412 | 0.317 | 0.637 | 0.409 | 0.498 | 1.5 at tt (stretch 0.8) | osc |
| Current with en low (nA) | 0.23 | 0.18 | 1.16 | 0.18 | 1.16 | 10 (own row) | standby |
| vref disturbance at the pin (mV) | 2.87 | 2.22 | 3.69 | 3.56 | 2.38 | 10 (own row) | osc |
| First clk edge after en (us) | 164 | 230 | 112 | 190 | 135 |  | settle |
| First period after en, short by (%) | 36 | 27 | 43 | 44 | 28 |  | settle |
| Period error 1 ms after en (%) | 0.0008 | 0.0007 | 0.0020 | 0.0020 | 0.0007 | 2 | settle |
| First clk edge from a 100 us supply ramp (us) | 77 | 165 | 76 | 144 | 48 |  | startup_supply |
| Start-up, vref 100 us after en (kHz) | 32.12 | 27.12 | 39.05 | 39.86 | 26.59 | 16.4 to 65.5 (own row) | startup |
| Start-up, vdd ramped with en tied to it (kHz) | 32.12 | 27.12 | 39.04 | 39.86 | 26.59 | 16.4 to 65.5 (own row) | startup_supply |
| Start-up, vdd ramp, then vref (kHz) | 32.12 | 27.12 | 39.04 | 39.87 | 26.59 | 16.4 to 65.5 (own row) | startup_supply_vref |
| Trim code kept by the procedure | 17 | 24 | 10 | 10 | 24 |  | drift |
| Error after trim at 3.0 V, 27 C (%) | 0.28 | 0.25 | 0.49 | 0.95 | 0.70 | 2 | drift |
| Drift after trim, -20 to 70 C, 2.2 to 3.6 V (%) | 1.40 | 1.11 | 1.43 | 1.27 | 1.43 | 4 (stretch 2) | drift |
| Reference change, 2.2 to 3.6 V (%) | 0.15 | 0.13 | 0.45 | 0.18 | 0.34 | 2 | ref_supply |
| Model: frequency at code 16 (kHz) | 32.11 | 27.12 | 39.03 | 39.84 | 26.58 |  | model |
| Model: effective ramp capacitance (fF) | 1065 | 1165 | 965 | 967 | 1164 |  | model |
| Model: delay at code 16 (ns) | 920 | 862 | 934 | 646 | 1238 |  | model |
| Model: best code | 17 | 24 | 10 | 9 | 24 |  | model |
| Model: error at the best code (%) | 0.26 | 0.86 | 0.09 | 0.75 | 1.17 | 2 | model |
| Model: largest trim step (%) | 3.39 | 3.39 | 3.38 | 3.39 | 3.38 | 4 | model |
| Model: trim span | 2.314 | 2.314 | 2.311 | 2.317 | 2.308 | 2.2 | model |
| Model against transistors, codes 0, 16, 31, 8, 24 (%) | 0.084 | 0.051 | 0.119 | 0.142 | 0.042 | 2 | agree |
| Transistor span, f(31)/f(0) | 2.311 | 2.312 | 2.305 | 2.311 | 2.306 | 2.2 (own row) | agree |
| Clock jitter over one period, rms (ns), estimate from .noise | 19.0 | 21.7 | 16.2 | 15.4 | 22.8 | | jitter (make jitter) |

The current from vddl includes the four flip-flops that load clk in the benches, which leak about 75 nA at ff and 70 C. The standby bench puts that load on its own supply. The test-mode logic is not in the osc bench: its idle current on vddl is 40.6 nA by the typical Liberty (flow bench, leakage and the clock gate's clk pin at 32.768 kHz), so the total at tt with the idle logic is 0.453 uA. The jitter is an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. jitter.sp takes the noise of the charging current over a ramp, of the comparator over the window in which the ramp crosses its linear range, of the capacitor reset (kT/C) and of vref's filter, each turned into time by the ramp's slope, and sums two independent half periods. It was run once at each corner, outside CI.

Over the fixed-seed mismatch run (8 samples), the worst figures were:

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Model: error at the best code (%) | 0.92 | 0.99 | 1.45 | 2 | model |
| Model: largest trim step (%) | 3.60 | 3.64 | 3.57 | 4 | model |
| Model: least trim span | 2.300 | 2.297 | 2.298 | 2.2 | model |
| Reference change, 2.2 to 3.6 V (%) | 0.80 | | | 2 | ref_supply |
| Largest trim step of the core's charging current (%) | 3.61 | | | 4 (own row) | trim_law |
| Least trim span of the core's charging current | 2.298 | | | 2.2 (own row) | trim_law |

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
| Charging current at code 16, core alone (nA), tt / ss / ff | 43.62 / 39.78 / 48.77 | 34 to 56 (own row) | core, signoff/core.toml |
| Core area | 310 x 290 um (89,974 um2) | plan's target 200 x 200 um | signoff/core.toml |
| LU.b, farthest N+ from a tie (um) | 7.37 | 20 | make lub |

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
