# Nagata cell in SG13G2

The reference sums several Nagata cells, so before sizing the sum we characterised one cell on its own. The input current Iin enters node nin, which is the gate of the input device M1, and flows through a resistor R into the drain of M1. The output device Mk has its gate on that drain, so its gate voltage is Vgs1 - R Iin. In weak inversion the output is

    Iout = (Sk / S1) Iin exp(-R Iin / (n VT))

which rises with Iin at first, peaks where R Iin is about n VT and then falls. Near the peak the output hardly moves with the input, which is what makes the cell useful against supply changes.

The cell in the testbench uses sg13_hv_nmos throughout:

| Device | Size | Note |
|---|---|---|
| M1 | W = 2 um, L = 1.5 um | the length class used in the reference |
| R | rhigh, W = 0.5 um, L = 123.5 um | 400 kohm at tt, 27 C |
| Mk | W = 2 um, L = 0.45, 0.6, 1, 1.5, 2, 3, 5, 10 um | one cell for each length |
| Mk drain | 0.5 V | the cascoded node of the reference |

The testbench drives each cell in three ways at -20, 27 and 70 C. First it sweeps an ideal input current from 1 to 400 nA, which gives the peak curve. Then it holds Iin at 90 nA and sweeps the drain of Mk from 0.3 to 1.5 V. Last it feeds nin from a supply through its own 26 Mohm rhigh resistor and sweeps that supply from 2.2 to 3.6 V, which is how the reference is fed.

## Peak curves

![Peak curves](plots/nagata_peak.png)

The plot shows Iout against Iin for three output lengths at the three temperatures (schematic, benches/nagata_cell.sp at tt, ss and ff). The peak moves from 79 to 141 nA between -20 and 70 C at tt, because n VT rises and the rhigh resistance falls. The peak height rises with temperature for every length of 1 um or more.

| Output L (um) | tt peak Iin, Iout (nA) | ss peak Iin, Iout (nA) | ff peak Iin, Iout (nA) | Weight against L = 1.5 um at tt, ss, ff |
|---|---|---|---|---|
| 0.45 | 107, 103.2 | 83, 37.6 | 151, 284.0 | 2.83, 1.32, 5.62 |
| 0.6 | 107, 48.0 | 83, 27.7 | 151, 88.7 | 1.32, 0.97, 1.76 |
| 1 | 107, 37.0 | 83, 27.6 | 151, 53.6 | 1.01, 0.97, 1.06 |
| 1.5 | 107, 36.5 | 83, 28.5 | 151, 50.5 | 1, 1, 1 |
| 2 | 107, 34.3 | 83, 27.1 | 151, 46.9 | 0.94, 0.95, 0.93 |
| 3 | 107, 28.9 | 83, 23.0 | 151, 39.1 | 0.79, 0.81, 0.77 |
| 5 | 107, 20.9 | 83, 16.6 | 151, 28.1 | 0.57, 0.58, 0.56 |
| 10 | 107, 11.9 | 83, 9.5 | 151, 16.0 | 0.33, 0.33, 0.32 |

The values are at 27 C with each corner's models. The peak position does not depend on the output length, since it is set by R and the slope factor alone. The last column is the one that matters for the sum. A cell shorter than M1 changes its weight by a factor of 4 between ss and ff at 0.45 um, while every cell of 1 um or more keeps its weight within 6% of the 1.5 um cell.

## Temperature-fixed point

![Temperature-fixed point](plots/nagata_fixed_point.png)

The left plot gives the input current at which the -20 C and 70 C curves cross, searched from 10 nA upwards. The slides on the Nagata reference ("A supply-voltage and temperature independent Nagata reference current source using NMOS and PMOS", section on the temperature behaviour of the MOS drain current) find a fixed point for every output length from 0.1 to 0.4 um in a 0.18 um process, moving to higher currents as L grows. In SG13G2 with M1 at 1.5 um, we find one only for outputs shorter than M1:

| Output L (um) | tt (nA) | ss (nA) | ff (nA) |
|---|---|---|---|
| 0.45 | 111 | 58 | 200 |
| 0.6 | 56 | 32 | 96 |
| 1 to 5 | none | none | none |
| 10 | none | none | 11 |

The fixed point comes from the threshold difference between Mk and M1, which is the same term that the corners move. A fixed point that holds at one corner is therefore lost at the others, as the spread from 58 to 200 nA at 0.45 um shows. For lengths of 1 um or more the output rises with temperature at every input current above 10 nA.

The right plot shows the temperature change of the fed cell at 3.0 V, from -20 to 70 C as a share of the 27 C value. Every cell of 1 um or more rises by 46 to 54% at all three corners. The feed current itself rises by about 30% over that range, and the cell near its peak adds the fall of R Iin / (n VT).

## Drain voltage

With the drain swept and Iin at 90 nA, the output changes as follows from 0.5 to 1.5 V (schematic, benches/nagata_cell.sp at tt, ss and ff, 27 C):

| Output L (um) | 0.45 | 0.6 | 1 | 1.5 | 2 | 3 | 5 | 10 |
|---|---|---|---|---|---|---|---|---|
| Change at tt (%/V) | 76.7 | 45.1 | 19.0 | 10.8 | 7.6 | 4.8 | 2.8 | 1.4 |
| Change at ss (%/V) | 78.8 | 45.2 | 18.9 | 10.6 | 7.4 | 4.6 | 2.7 | 1.3 |
| Change at ff (%/V) | 72.2 | 44.7 | 19.2 | 11.0 | 7.7 | 4.9 | 2.9 | 1.4 |

Without a cascode the summed drains would sit one Vsg below the supply and move by 1.4 V from 2.2 to 3.6 V, which is 15% for a 1.5 um cell and more than a factor of 2 at 0.45 um. In the reference the cascode holds the summed drains near 0.4 V, and that node moves by about 20 mV over the supply range, so a 1.5 um cell changes by about 0.2%.

## Cell fed from the supply

Fed through 26 Mohm, a single cell changes by 9 to 12% from 2.2 to 3.6 V at 27 C for every length and corner (schematic, benches/nagata_cell.sp at tt, ss and ff). The feed current changes by a factor of 1.9 over that range, and one cell is flat over only a small part of it. This is why the reference sums cells on staggered taps of one ladder. Because the sum follows n VT over the ladder resistance once it is flat, the reference uses an rppd ladder rather than rhigh, which halves its rise with temperature.

## Choice of output lengths

M1 and every output device of the reference are drawn at 1.5 um, and the widths set the weights. A common length keeps the weights fixed over the corners, because the corner terms of the threshold act on M1 and the outputs alike. At 1.5 um the drain dependence is small enough for the cascoded node, and the lengths stay clear of the short-channel corner term, which is under 1 mV at 1.5 um. We keep no output shorter than 1 um, since the fixed point it would offer moves by a factor of 3 over the corners. A length class of its own (for example long outputs for a different temperature slope) needs its own input device of the same length.

## Running the study

The testbench prints its results as `name = number` lines and writes its curves to files named nagata_peak, nagata_drain and nagata_fed with the temperature (cold, room or hot) in the name. `make nagata` runs it once per corner through signoff, each corner in its own folder under build/nagata/spec/nagata_cell, and then `scripts/plot_nagata_cell.py` reads the three folders and writes the two plots above (numpy and matplotlib). The plots in doc/plots are generated files, made by that target.
