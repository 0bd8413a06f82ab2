# shuteye-clock

shuteye-clock is a 32.768 kHz relaxation oscillator for the always-on domain of a microcontroller on IHP SG13G2. It runs from 2.2 to 3.6 V over -20 to 70 C and draws well under 1.5 uA. Two MIM capacitors are charged in turn by a current from a summed Nagata peaking reference, trimmed by a 5-bit cascode PMOS mirror. Each ramp is compared with an external 0.6 V reference, and an SR latch swaps the capacitors at every crossing. The latch output is shifted to the 1.2 V logic supply and is the clock. A count-based test mode lets a tester trim the part in one insertion.

```
 vdd 2.2..3.6 V     en, trim[4:0]
   |                    |
 +-v--------------------v-------------------+
 | shuteye_core                             |
 |  nagata_ref --> trim_mirror              |--vbp, vbc--> comparators
 +----------------------+----------+--------+
                       icha       ichb
                        |          |
          timing_cap A -+          +- timing_cap B  <-- rsta, rstb
                        |          |
 vref 0.6 V ----> comparator A   comparator B
                        | set_n    | reset_n
                        +-> sr_latch <-+--> rsta, rstb
                               | q
                        level_shifter (vddl 1.2 V)
                               | clk
```

## Results

All figures below come from the schematic with estimated wire loads, in ngspice with the kit's corner models. Nothing is extracted yet, and the Verilog-A model and the test-mode logic are not built. Each figure names the run that made it. The corners are tt (3.0 V, 27 C), ss (2.2 V, -20 C, resistors and capacitors wcs) and ff (3.6 V, 70 C, bcs). The drift bench trims at 3.0 V and 27 C with each corner's process and then sweeps five temperatures and three supplies itself.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Frequency at code 16 (kHz) | 29.08 | 24.26 | 34.15 | 26.2 to 39.3 at tt | osc |
| Duty cycle (%) | 50.02 | 50.01 | 50.04 | | osc |
| Total supply current (uA) | 0.384 | 0.292 | 0.597 | 1.5 at tt (stretch 0.8) | osc |
| Trim code kept by the procedure | 21 | 26 | 13 | | drift |
| Error after trim at 3.0 V, 27 C (%) | 1.23 | 0.63 | 0.49 | 2 | drift |
| Drift after trim, -20 to 70 C, 2.2 to 3.6 V (%) | 2.01 | 1.66 | 3.51 | 4 (stretch 2) | drift |
| Reference change, 2.2 to 3.6 V (%) | 0.74 | 0.47 | 0.92 | 2 | ref_supply |
| Same, worst of 8 mismatch samples (%) | 1.59 | | | 2 | ref_supply, 8 samples |
| Charging current change, -20 to 70 C at 3.0 V (%) | 1.23 | 2.61 | 3.08 | | ref_temp |
| Period error 1 ms after enable (%) | 0.0007 | < 1e-6 | < 1e-6 | 2 | settle |
| Comparator delay at 2.2 / 3.6 V (us) | 0.868 / 0.907 | | | | comparator |
| Frequency at codes 0 / 31 (kHz), span | 20.85 / 46.15, 2.213 | | | span 2.2 (model row) | make span |

The supply current at tt splits into 0.376 uA from vdd and 0.009 uA from vddl. It leaves out the test-mode logic, which is not built yet.

## Trim and test mode

The diode side of the trim mirror holds U(k) = 51 + 2 (31 - k) units at code k, so the frequency is proportional to 1/U(k) and rises with the code. Mid trim is code 16, and the span from code 0 to code 31 is 113/51 = 2.216 in the ideal. A tester counts the 1 MHz tck over 1024 clk periods at code 16, and shuteye.trim predicts the code. The tester then counts at that code and at its neighbour across 32.768 kHz and keeps the closer one.

The test-mode logic is not built yet. Its rules are fixed here so that the tester program and the logic agree:

- Each rise of test_en starts exactly one count. The gate opens at the next rising clk edge and closes 1024 rising edges later, and the 16-bit count is shifted out MSB first on sdo with sdo_valid high.
- The trim pins change only while test_en is low. After a change the tester waits 1 ms before it raises test_en again, so the oscillator has settled at the new code.
- A count that saturates, or no gate within 65535 tck cycles, shifts out 65535. rst_n or test_en low clears both clock domains at once.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machine. `signoff run signoff/shuteye.toml` simulates every bench at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built, are listed in signoff/pending with their reasons, and CI prints that list.

## Use

```
make sim CORNER=tt TEMP=27 VDD=3.0   # whole oscillator: frequency, duty cycle, supply current
.ci/run                              # installs what the tests need, then runs make test
```

`make test` runs the Python tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending. Other targets are `make nagata` (the study of one Nagata cell, which has its own page in doc), `make span` (the whole oscillator at codes 0 and 31) and `make comparator`.

`python -m shuteye.trim --count 31250 --periods 1024 --fref 1e6 --code 16` turns a tester count into a trim code.

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top shuteye_osc |
| benches/ | ngspice testbenches |
| shuteye/ | trim procedure, waveform measurements and the drift bench |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | Nagata cell study, design review table and design notes |
| tests/ | pytest tests and the planted circuit fault |
