# Layout notes

The core is drawn by layout/core.py, a klayout.db script that places the kit's PCells (library SG13_dev) and draws every wire itself, in Metal1 and Metal2 within a row and with Metal3 for the core's vertical runs. `make layout` runs it and writes build/layout/CELL.gds for every cell that the script knows. Transistor units are single-finger PCells placed side by side in a row, read left to right from a pattern such as DABBAD, where D is a dummy with all its terminals on the rail. Drains and sources rise on their M1 strips to one M2 track a net above the row, and gates drop through a poly contact to one M2 track a net below it. A net found on both sides is joined by an M1 column past the right end of the row. Each row sits in a tap ring, and the rail's track lands on the ring with a via.

Resistors are drawn either as straight PCell segments joined at alternate ends in M1, or as PCells with bends. LVS merges joined segments in series, so the schematic holds one resistor of the summed length. A bent PCell is never merged, and the schematic gives its own l (one leg) and b. The core uses bent PCells only, since each is one device in the extracted netlist and has no contact heads between its legs.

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

## Core

The core (shuteye_core) stands in two tiers about one horizontal channel, the trim mirror above and the Nagata reference below. Each block is a cell of its own. Inside a block the rows follow the scheme above, with Metal2 tracks at 0.5 um pitch and one tap ring per block, which has a tap bar between each pair of rows. Every net that a block shares leaves on a Metal3 column at the block's channel-side edge, and the channel joins the columns on Metal2 lines, packed left edge first. Outside the rows all horizontal wiring is Metal2 and all vertical wiring Metal3, so the two cross freely. A block placed behind another (a stack) runs its columns over the blocks in front, and is moved right until they keep clear of those blocks' own Metal3. The two MIM capacitors use Metal3 and up only and sit over the main array.

| Block | Contents |
|---|---|
| core_mirror_main | the 183 main units (1/10 um) of every mirror group in a 15 x 13 common-centroid array, inside a ring of dummies |
| core_mirror_cascode | the 175 cascodes (1/2 um), grouped by drain: one row for each charging output and four for vbp, with dummies at the row ends |
| core_mirror_caps | the 0.5 pF cap_cmim on vbp and on vbc, over the main array |
| core_mirror_switches, core_mirror_nmos | the trim and MSB switches, the MSB inverter, the disable PMOS, the cascode bias NMOS mirror and PMOS diode |
| core_reference_nmos | M1 and the output cells split in halves and mirrored about M1 (L = 3 um, dummies at the ends), the replicas with dummies, the stack diode and the follower (L = 10 um), the cascode and the enable NMOS |
| core_reference_pmos | the enable PMOS and the bias mirror with dummies |
| core_reference_pnp | pnpMPA, 1 x 2 um |
| core_reference_ladder | rppd, four bent PCells side by side, joined head to head at the taps |
| core_reference_feed | rhigh, one bent PCell of 172 legs, behind the NMOS and PMOS blocks |
| core_reference_branch | rppd, two equal bent PCells in series |

The mirror's groups and unit counts are one table at the top of the mirror section of layout/core.py (MIRROR_GROUPS), and the array is sized from it. In the main array each group takes point-symmetric pairs of cells. A pair of odd groups (the two MSB groups) shares three pairs as two mirrored triples whose cells sum to zero, and one odd group without a twin (the base) takes the centre cell, so every group's centroid is exactly the array's centre. The cascodes only carry the current, so they are not spread. Each charging output is one short row next to the channel, which keeps the extracted wiring on icha and ichb near 75 fF, against about 250 fF when the output tracks ran through every row of a common-centroid cascode array.

Every resistor of the reference is drawn as bent PCells (w = 0.5 um) with their heads towards the channel. The kit's model takes a bent PCell's length as leff = (b + 1) l + b (2 weff / 1.85 + ps), with weff = w + 0.006 um for rppd and w - 0.04 um for rhigh and ps = 0.18 um. Each piece's leg length is chosen so that leff meets the straight length that the design was fitted with, and every b is odd, so both heads of a piece sit at the same end.

| Resistor | Pieces | l per leg (um) | b | Fitted length (um) | leff, model (um) |
|---|---|---|---|---|---|
| xrin (rhigh) | 1 | 48.16 | 171 | 8400 | 8399.34 |
| xr1 (rppd) | 1 | 83.95 | 3 | 338 | 337.98 |
| xr2 (rppd) | 1 | 75.73 | 5 | 458 | 458.02 |
| xr3 (rppd) | 1 | 101.25 | 11 | 1223 | 1223.00 |
| xr4 (rppd) | 1 | 102.08 | 11 | 1233 | 1232.96 |
| xrb1, xrb2 (rppd) | 2 | 103.05 | 105 | 22000 | 21999.28 |

The extracted netlist holds seven resistors (one rhigh and six rppd), against 1,058 segments when the resistors were straight segments joined in M1. It also holds 671 capacitors in place of about 7,800, because most of those sat on the segments' joins. Magic reads the branch pieces' legs as 103.076 um (0.025% long), which comes from the PCell's contact push at this bend count. The other pieces are read as drawn.

| Figure | Value | Run |
|---|---|---|
| DRC (kit deck) | no violation | signoff run -j 2 signoff/core.toml |
| LVS | match | signoff run -j 2 signoff/core.toml |
| Area | 89,819 um2 (310 x 290 um) | signoff run -j 2 signoff/core.toml (shuteye_core.area_um2) |
| Latch-up LU.b | no violation, worst 7.4 um | make lub |
| Charging current at code 16, outputs at 0.3 V (nA), tt / ss / ff | 43.62 / 39.78 / 48.77 | signoff run -j 2 signoff/core.toml, extracted |
| Same, schematic (nA) | 43.88 / 40.00 / 49.08 | signoff sim signoff/core.toml core --corner tt,ss,ff --schematic |

The drawn core was also run in the ref_supply and ref_temp benches, through `signoff sim` on a copy of the oscillator's configuration. With the straight segments the charging current at code 16 changed by 0.19, 0.17 and 0.42% from 2.2 to 3.6 V at tt, ss and ff (schematic 0.17, 0.19 and 0.57%), and by 0.30, 0.33 and 0.57% from -20 to 70 C at each corner's supply (schematic 0.32, 0.36 and 0.58%). With the bent PCells only ref_supply has been run again (`signoff sim signoff/shuteye.toml ref_supply --corner tt,ss,ff,ss_bcs,ff_wcs`, extracted with the units merged). The change is 0.15, 0.13 and 0.45% at tt, ss and ff and 0.18 and 0.34% at ss_bcs and ff_wcs, and ref_temp has not been run. The ngspice run times of ref_supply at tt, on a shared machine, were these.

| Core netlist in ref_supply at tt | Straight segments | Bent PCells |
|---|---|---|
| extracted | 24 to 27 s | 13 to 16 s |
| extracted, units merged (layout/merge_units.py) | 11.3 s | 1.5 s |
| schematic | 1.3 to 1.9 s | 1.3 to 1.9 s |

`signoff run -j 2 signoff/core.toml` takes about 30 s. The core's row holds both outputs, printed under one name, between 34 and 56 nA. The planted layout fault (tests/faults/core_pnp_bridge_on_emitter.patch) shorts the PNP's emitter to its collector and fails LVS.

## Traps

These were met on the study cell and the core, each with what signoff said and the fix.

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

Met on the core:

- A ring's contacts were placed at whole multiples of a snapped step, and on a long side the last one ran past the corner (Cnt.g, Cnt.h, M1.c at the ring's end, Cnt.b beside the corner contact). Each position is now snapped on its own.
- A Metal1 to Metal3 via stack holds only 0.29 x 0.2 um of Metal2, under M2.d (0.144 um2). Every such riser gets a 0.4 um square of Metal2.
- A PMOS array with a tap ring only round its edge failed LU.a (P+ in NWell more than 20 um from an N tie) across its middle. Separate rings for each row, 4 um apart, left 0.2 um between their NWells (NW.b, 0.62 um). One ring with a tap bar between each pair of rows fixes both.
- The base bridge of the study's 0.7 um pnpMPA ends at 2.2 um, short of the collector ring of a 1 um device, whose inner edge is at 2.4 um. LVS reported port vss lacking one pnpmpa base and an unmatched well net. The bridge now ends at 2.6 um.
- ngspice did not finish the operating point of the extracted core (about 7,800 capacitors and 1,058 resistor segments, as then drawn) in 10 minutes with its default sparse solver. With `klu` among the [spice] options of signoff/core.toml it takes about 10 s.
- A folded serpentine whose full rows take all but a few segments grows a last row of one or two segments (550 segments at 183 a row made four rows). The row count must be chosen with the remainder in mind.
- Bent PCells placed side by side with 0.3 um of poly between them failed Sal.d (SalBlock to unrelated GatPoly, 0.2 um) at the ladder's three taps and Sal.e (SalBlock to Cont, 0.2 um) at the join of the branch pieces. The PCell pushes its contact heads out past the body by an amount that depends on b, and at that gap they came too close to the neighbour's SalBlock. Pieces now stand 1 um apart in poly.
- The two heads of one bent PCell can sit at different heights (0.44 um apart for b = 183), and a 0.3 um M1 wire from head to head failed M1.b at the branch's join. The join is now one M1 box over both heads.
- LVS compares a bent resistor by its total length, (b + 1) l + b (2 w + ps), within 1%, so a schematic whose l and b realise about the same total still matches. Check the schematic's l and b against the extracted netlist when the pieces change.
