# Layout notes

The core is drawn by layout/core.py, a klayout.db script that places the kit's PCells (library SG13_dev) and draws every wire itself in Metal1 and Metal2. `make layout` runs it and writes build/layout/CELL.gds for every cell that the script knows. Transistor units are single-finger PCells placed side by side in a row, read left to right from a pattern such as DABBAD, where D is a dummy with all its terminals on the rail. Drains and sources rise on their M1 strips to one M2 track a net above the row, and gates drop through a poly contact to one M2 track a net below it. A net found on both sides is joined by an M1 column past the right end of the row. Each row sits in a tap ring, and the rail's track lands on the ring with a via.

Resistors are drawn either as straight PCell segments joined at alternate ends in M1, or as one PCell with bends. LVS merges joined segments in series, so the schematic holds one resistor of the summed length. A bent PCell is never merged, and the schematic gives its own l (one leg) and b.

## Layout study

The study cell (layout_study) holds one of each device that the core uses, with the hand-written netlist tests/cases/layout_study.spice and the configuration signoff/layout_study.toml. Its bench (tests/cases/layout_study_bench.sp) holds both mirror outputs and reads the PNP's emitter voltage, with loose rows that catch a broken mirror or PNP.

| Device | Drawn as | Schematic |
|---|---|---|
| sg13_hv_nmos | DABBAD row, units 2/1.5 um, ptap ring | two devices, m=2 each, no dummies |
| sg13_hv_pmos | DABBAD row, units 1/10 um, ntap ring in its NWell | two devices, m=2 each, no dummies |
| rhigh | four 20 um segments at 0.8 um pitch | l=80u |
| rppd | one PCell, l=10u, b=3 | l=10u b=3 |
| cap_cmim | 10 x 10 um, each plate out on a tab to a via stack | w=10u l=10u |
| pnpMPA | PCell 0.7 x 2 um, base bridged to the collector ring | a=1.4p p=5.4u |

`signoff run -j 2 signoff/layout_study.toml` passes. DRC takes about 10 s, LVS and extraction about 1 s each, and the three corners of the bench about 5 s. In `signoff sim signoff/layout_study.toml study --corner tt,ss,ff`, the NMOS mirror output of the extracted cell lies 0.3 to 0.5% below the schematic's (8.57 against 8.60 uA at tt), and the PMOS output and the emitter voltage agree to the printed digits.

## Traps

These were met on the study cell, each with what signoff said and the fix.

- PMOS units 0.5 um apart fail pSD.b (0.31 um) between the PCells' own pSD boxes, and units 0.6 um apart also fail TGO.e (0.86 um) between their ThickGateOx boxes. One pSD box and one ThickGateOx box over the whole row fix both.
- rhigh segments at 1.2 um pitch fail EXTB.b (0.31 um) and Sal.b (0.42 um) between neighbours. At 0.8 um pitch the implants and blocks of neighbours merge and DRC is clean.
- A bent PCell resistor must be given its PCell's l per leg. With l=40u for four 10 um legs, LVS read 43.54 um in the layout, which is 4 l + 3 (2 w + ps). The ps may be left out of the schematic.
- With an odd number of segments the serpentine ends at the top. An M1 drop from that head straight down crosses the last bottom join and shorts a segment (LVS read L=80 for a 100 um schematic). Route such a head around the serpentine or use an even count.
- Without a via from the rail's track onto the tap ring, LVS reports the port lacking its sources and an unmatched net at the row. The ring itself must also reach the rail, so each ring gets its own drop.
- A region built in database units and inserted through a micron transform came out 1000 times too small. Magic only warned "Input off lambda grid" in its log, and LVS reported an untied substrate. The script now snaps every rectangle to the 5 nm grid and inserts regions as built.
- Magic gives the whole diffusion of a tap ring to the source of one device on the ring's net (a vss dummy got as=55 p and ps=285 um). That is harmless on a rail, but the as and ps of any signal device that shares a net with a ring must be checked.
- Magic's capacitance to resistor bodies goes to floating nodes, which signoff ties off with 1e15 ohm. The kit's resistor models carry their own body capacitance.
- Shorted dummies are dropped by LVS, so the schematic holds none. A dummy with any terminal off the rail is a device and must be in the schematic.
- A configuration of kind analog needs a [[spec]] row measured by a bench, and its corners. With no row the spec check is an error and the run fails.
- signoff runs three KLayout DRC processes at once (front end, back end and the maximal deck) unless it is given `-j 2`.
- `make signoff` runs every configuration in signoff/, so the GDS must be drawn (`make layout`) before it, or DRC fails on a missing file.

Resistance extraction (parasitics = "rc") also works on the study cell, PNP included, and gives 146 wire resistors in about 1 s.
