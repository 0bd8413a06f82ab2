# Drawn core

The core is drawn by layout/core.py, a klayout.db script that places the kit's PCells (library SG13_dev) and draws every wire itself, in Metal1 and Metal2 within a row and with Metal3 for the core's vertical runs. `make layout` runs it and writes build/layout/shuteye_core.gds. Transistor units are single-finger PCells placed side by side in a row, read left to right from a pattern such as DABBAD, where D is a dummy with all its terminals on the rail. Drains and sources rise on their M1 strips to one M2 track a net above the row, and gates drop through a poly contact to one M2 track a net below it. A net found on both sides is joined by an M1 column past the right end of the row. Each row sits in a tap ring, and the rail's track lands on the ring with a via.

Resistors are bent PCells. LVS never merges a bent PCell, so the schematic gives each piece its own l (one leg) and b. Each piece is one device in the extracted netlist and has no contact heads between its legs.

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
| xr1 (rppd) | 1 | 83.45 | 3 | 336 | 335.98 |
| xr2 (rppd) | 1 | 78.39 | 5 | 474 | 473.98 |
| xr3 (rppd) | 1 | 102.75 | 11 | 1241 | 1241.00 |
| xr4 (rppd) | 1 | 100.83 | 11 | 1218 | 1217.96 |
| xrb1, xrb2 (rppd) | 2 | 102.72 | 105 | 21930 | 21929.32 |

The extracted netlist holds seven resistors (one rhigh and six rppd), against 1,058 segments when the resistors were straight segments joined in M1. It also holds 671 capacitors in place of about 7,800, because most of those sat on the segments' joins. Magic reads the branch pieces' legs as 102.699 um (0.02% short), which comes from the PCell's contact push at this bend count. The other pieces are read as drawn.

| Figure | Value | Run |
|---|---|---|
| DRC (kit deck) | no violation | signoff run -j 2 signoff/core.toml |
| LVS | match | signoff run -j 2 signoff/core.toml |
| Area | 97,824 um2 (316 x 310 um), with the sizes refitted over the resistor splits (design notes, Refit over the splits) | signoff run signoff/core.toml (shuteye_core.area_um2) |
| Latch-up LU.b | no violation, worst 7.4 um | make lub |
| Charging current at code 16, outputs at 0.3 V (nA), tt / ss / ff | 43.26 / 39.70 / 48.21 | signoff run signoff/core.toml, extracted, refitted sizes |
| Same, schematic (nA) | 43.50 / 39.92 / 48.52 | signoff sim signoff/core.toml core --corner tt,ss,ff --schematic |

The drawn core was also run in the ref_supply and ref_temp benches, through `signoff sim` on a copy of the oscillator's configuration. With the straight segments the charging current at code 16 changed by 0.19, 0.17 and 0.42% from 2.2 to 3.6 V at tt, ss and ff (schematic 0.17, 0.19 and 0.57%), and by 0.30, 0.33 and 0.57% from -20 to 70 C at each corner's supply (schematic 0.32, 0.36 and 0.58%). With the bent PCells only ref_supply has been run again (`signoff sim signoff/shuteye.toml ref_supply --corner tt,ss,ff,ss_bcs,ff_wcs`, extracted with the units merged). The change is 0.15, 0.13 and 0.45% at tt, ss and ff and 0.18 and 0.34% at ss_bcs and ff_wcs, and ref_temp has not been run. The ngspice run times of ref_supply at tt, on a shared machine, were these.

| Core netlist in ref_supply at tt | Straight segments | Bent PCells |
|---|---|---|
| extracted | 24 to 27 s | 13 to 16 s |
| extracted, units merged (layout/merge_units.py) | 11.3 s | 1.5 s |
| schematic | 1.3 to 1.9 s | 1.3 to 1.9 s |

`signoff run -j 2 signoff/core.toml` takes about 30 s. The core's row holds both outputs, printed under one name, between 34 and 56 nA. The planted layout fault (tests/faults/core_pnp_bridge_on_emitter.patch) shorts the PNP's emitter to its collector and fails LVS.

## Traps

The traps met while drawing, each with its cause and fix, are in the design notes under Layout.
