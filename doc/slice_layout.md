# Column slice layout

The slice is drawn by `layout/rs_slice.tcl` in Magic under the kit's ordinary logic rules, and `make layout` writes `build/layout/rs_slice.gds` with the LVS schematic `build/slice/rs_slice.spice` (spice/rs_slice.spice plus the xschem leaf cells). `signoff/retsnap.toml` lists the slice with its layout, so every macro bench simulates its Magic extraction in place of the schematic. `make picture` renders `doc/rs_slice.png` from the GDS with KLayout. The picture shows the slice lying on its side in two halves, the periphery above and the array below, with the bottom edge of the slice on the left. Block extents come from the layout script, which writes them beside the GDS. The slice is 3.0 um wide and 151.6 um tall (454.7 um²), so 16 slices abut side by side into a 48 um wide array. The weak-detect switches take 57.5 um of that height.

![Column slice](rs_slice.png)

## Floorplan

From the bottom edge up the slice holds the sense amplifier, the write driver, the precharge, the weak-detect switches and the 16 bitcell rows.

- The bitcell is one Magic cell of 3.0 x 3.54 um. Both inverters share one NMOS strip (access, pull-down, pull-down, access) and one PMOS strip, and odd rows are mirrored so that pairs share the n-well, its tap and the VVDD rail.
- A substrate tap row is placed under row 0, above row 15 and after every fourth row, which keeps every NMOS within about 7 um of a tap.
- Word lines run on metal1 across the full slice width, so they join when slices abut. VSS and VVDD rails run horizontally on metal1 and are joined by vertical metal2 straps in the middle of the slice.
- The periphery is drawn as rows of diffusion strips, each with its own tap rail. Sources and drains connect on metal1 stubs below the strips and gates on metal1 stubs above them, and metal2 tracks join the rows. Every size is a variable at the top of the script, and a `{W nf}` pair sets the fingers of the switches, so a change in a leaf cell is one edit.
- The latch pairs of the sense amplifier (NMOS 1.5/0.25 and PMOS 0.75/0.25) share their middle contact and are mirrored about the slice centre, with the same orientation for both devices of a pair and dummy poly at both ends.
- The weak-detect switches hold, from the bottom up, the keeper enables (4/0.15 on WDB), the cross-coupled keepers (2/0.15), the link (3/0.15 in two fingers on WD) and six follower rows. Each follower row is one NMOS strip of four 5 um fingers on WDG, with BL and BLB drains between shared VDD sources, so the two 60/0.15 followers are twelve fingers each and both bitlines have a drain in the row next to the array.
- The follower contacts are as tall as the fingers, so each carries a metal1 strap with a ladder of mcons over its local interconnect. Without it the test current would run along 5 um of local interconnect in every contact. The straps are 0.23 um wide, the least that holds the mcons, which leaves 0.21 um between a drain strap of BL or BLB and the VDD straps beside it.

## Bitline wiring

BL and BLB carry a full swing on every write, so their wiring is kept to what the test current needs.

- Over the array each bitline is one metal3 strap 1.0 um wide (BL from x = 0.2 to 1.2 um, BLB from 1.8 to 2.8 um). Every cell reaches it through a stacked mcon, via1 and via2 on its bitline contact, and there is no bitline metal2 in the array, where it would run beside the VSS and VVDD straps.
- From the array edge the strap narrows to 0.75 um and ends on the via stacks of the top follower row.
- Below that each bitline is a single metal3 line of the minimum width, 0.3 um, at x = 0.7 um (BL) and 2.3 um (BLB). Metal3 carries nothing else there, so the line runs over the metal2 tracks rather than beside them. Every terminal of the follower, link, keeper and precharge rows reaches it through a via stack at the line.
- The sense amplifier's isolation devices and the write driver reach the precharge stubs on minimum-width metal2 tracks at x = 0.25 and 2.75 um. The metal2 tracks at x = 0.7 and 2.3 um there leave no room for a via2.
- Metal3 stays 0.2 um inside both slice edges, so abutted slices keep 0.4 um between their bitlines, above the 0.3 um metal3 spacing.

## Ports

| Port | Layer | Where |
|---|---|---|
| WL0 to WL15 | metal1 | across the slice, one per row |
| PCHB, WD, WDB, WEN, SAE | metal1 | across the slice, in their blocks |
| WDG | metal1 | across the slice on all six follower rows, joined by a metal2 track |
| DIN | metal3 | bottom edge |
| SAO, SAOB | metal2 | bottom of the sense amplifier |
| VDD | metal2 | periphery supply track |
| VVDD, VSS | metal2 | array straps, top of the slice |

## Bitline resistance

Magic extracts no resistance, so the drop along the bitlines at the test current is estimated from the drawn metal. Sheet resistances are the kit's Magic values, 0.047 ohm/sq for metal3. The path is the 1.0 um strap from the via stack of row 15 to the array edge, then the 0.75 um strap down to the via stacks of the top follower row, where BL and BLB both have a drain.

| Line | Array length (um) | Array resistance (ohm) | Length below the array (um) | Resistance there (ohm) | Drop at 0.6 mA (mV) |
|---|---|---|---|---|---|
| BL | 57.3 | 2.69 | 5.7 | 0.36 | 1.83 |
| BLB | 57.3 | 2.69 | 5.7 | 0.36 | 1.83 |

Lengths are taken from the drawn positions, from the bitline contact of row 15 (y = 150.60 um) to the array edge (93.31 um) and from there to the top follower via stack (87.58 um). The estimate puts the whole 0.6 mA of the column on one line from the farthest row to that via, and both lines stay below the 2 mV budget. The other five follower rows sit 7.3 to 36.4 um further down and only share the current, so they lower the drop. Each cell's own via2 (3.4 ohm) is in series with its own contact only, and carries its share of the current, about 40 uA.

## Results

Figures from `signoff run -j 2 --out build/signoff_slice signoff/rs_slice.toml` on the extracted slice (Magic, capacitance only). The verdict is SIGNOFF PASS.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| slice_access, WL to SAO or SAOB (ns) | 1.99 | 3.39 | 1.38 | 3.07 | 2.28 |

- DRC is clean in the kit's KLayout deck.
- LVS matches 131 devices and 28 ports, and every device reaches its net in metal. Netgen merges the follower fingers of the six rows into the two 60/0.15 devices of the schematic. The periphery VSS track runs on in metal2 to the array's VSS strap, since a gap there had left the two joined only through the substrate.
- The planted slice_contact fault is caught by LVS (90 nets in the layout against 74 in the schematic).
- The slice is 3.0 um wide and 151.6 um tall (454.7 um²), as before the bitline rework.
- The access time is unchanged to within 0.01 ns, because SAE is timed from WLEN by the delay chain. The smaller split at SAE is not measured by this bench.

The wiring capacitance below is the sum of every extracted capacitor on the net in the run's extracted netlist, and the main terms are the capacitors to the nets named. The earlier figures are from `signoff extract signoff/rs_slice.toml` on the previous drawing, with metal2 and 1.15 um metal3 straps over the array and the switches, and equal those of its sign-off run. The run's total wiring figure (rs_slice.wiring_fF, every net) fell from 254.8 fF to 211.5 fF.

| Net | Earlier slice (fF) | Now (fF) | To VSS | To VDD | To VVDD | BL to BLB |
|---|---|---|---|---|---|---|
| BL | 69.8 | 43.3 | 16.0 | 11.5 | 1.4 | 8.1 |
| BLB | 69.2 | 42.7 | 9.7 | 14.5 | 4.0 | 8.1 |

The wiring alone is still above the 40 fF budget for the whole line, against the 12 fF estimate of the schematic. The remainder has not been split by region. The terms left are the metal3 strap over the word lines and rails of 16 rows, the follower drain contacts and straps beside the VDD sources in six rows, and the 57.5 um of switch block that the line spans, which a shorter follower row would reduce. The earlier slice, with 15.5 um followers on WD, measured 44.4 fF and 44.7 fF.

## In the macro

Every macro bench of `signoff/retsnap.toml` simulates the extraction in place of the schematic slice, and its estimated wire loads are gone. The extra wiring moves the macro's timing, so the step bound's tables in benches/rsbench.py were taken again on the extracted slice:

- SAE rises later after the clock edge, 3.12 ns at tt against 2.95 ns on the schematic, and 4.96 ns at ss_cold against 4.35 ns, from the access bench (the sixteen slices' SAE wiring on the buf_8).
- The weak-detect pulse ends later, because WDG carries the wiring of sixteen slices: 50.1 ns after the clock edge at tt against 45.6 ns, and 106.1 ns at fs_hot against 95.1 ns, from the function bench's screens. Test cycles now keep CLK high for 120 ns (doc/failures/test-pulse-clock-high.md).
- The supply current at tt is 63.0 uA against 45.5 uA on the schematic, over the 50 uA limit (doc/failures/supply-current-extracted.md).
