# Corner study

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges: slow and cold at the lowest supply, fast and hot at the lowest supply, the two mixed MOS corners, and both crossings of the MOS and passive corners. The core is the drawn one, extracted with its unit transistors merged, and the other blocks are schematics. The configuration is scripts/corner_study.toml, and `make corner-study` runs it (about 42 minutes on a shared 8-core machine).

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ss_cold | ss | typical | 2.2 V | -20 C |
| ff_hot_low | ff | typical | 2.2 V | 70 C |
| sf | sf | typical | 3.0 V | 27 C |
| fs | fs | typical | 3.0 V | 27 C |
| ss_bcs | ss | bcs | 2.2 V | -20 C |
| ff_wcs | ff | wcs | 3.6 V | 70 C |

## Results

| Figure | ss_cold | ff_hot_low | sf | fs | ss_bcs | ff_wcs | Bench |
|---|---|---|---|---|---|---|---|
| Charging current change, 2.2 to 3.6 V, code 16 (%) | 0.12 | 0.35 | 0.18 | 0.17 | 0.18 | 0.34 | ref_supply |
| Same, worst of codes 0 and 31 (%) | 0.12 | 0.41 | 0.19 | 0.17 | 0.18 | 0.43 | ref_supply |
| Charging current at code 16 and 3.0 V (nA) | 43.8 | 43.6 | 43.7 | 43.6 | 48.7 | 39.6 | ref_supply |
| Largest trim step (%) | 3.390 | 3.389 | 3.390 | 3.390 | 3.390 | 3.385 | trim_law |
| Trim span | 2.317 | 2.316 | 2.317 | 2.317 | 2.317 | 2.312 | trim_law |
| Comparator delay at 2.2 / 3.6 V (us) | 0.724 / 0.746 | 0.978 / 1.004 | 0.853 / 0.876 | 0.853 / 0.879 | 0.626 / 0.644 | 1.119 / 1.148 | comparator |
| Frequency after vref arrives late (kHz) | 32.61 | 31.88 | 32.10 | 32.11 | 39.87 | 26.58 | startup |

Every run that finished meets the rows that the configuration of the oscillator holds at its own corners (reference change 2%, step 4%, span 2.2, start-up 16.4 to 65.5 kHz).

## Runs that stopped, and their reruns

Two runs of the study stopped at first. Both were run again alone, once each, and the table holds the reruns.

- comparator at ff_hot_low and ff_wcs (70 C): the operating point failed every stepping method and the transient stopped with 'timestep too small'. The cause was the bench, not the circuit. With KLU, the enabled core at ff and 70 C failed its operating point whenever the deck held a B source that depends on a node, even one driving nothing, and the bench made its enable and release levels with two. They are plain PWL sources now, set for each supply by alter. The other four corners give the same delays as before.
- startup at fs: the run stopped with 'timestep too small' about 0.4 us after vref's edge at 110 us, and ngspice named the reference's pnpMPA. It no longer stops (32.11 kHz), because the stack2 pull-down of the reference (design notes, Current with en low) makes the reference start more slowly from en, and the oscillator is not yet running when vref arrives at fs. Before, it was toggling with vref at 0 V and the run stopped at one of those edges, and a copy of the current extracted netlist without the device still stops (at 102.49 us). The PNP is not the cause. The stop comes as clk falls into the four flip-flop clock pins of the load. None of four runs with 12 fF in place of the flip-flops stopped, and runs with a Verilog-A diode in place of the PNP still stopped at the same edges. ngspice names the pnpMPA because it is the one device of the netlist with a convergence test of its own (design notes, Stops named after the PNP). The unchanged deck on the current extracted core gives 32.558 kHz at fs.

The other corners of the study were not rerun after the stack2 pull-down, so their rows are from the earlier netlist.
