# vco layout: the drawn ring

The drawing made the ring slower at its top and faster at its bottom. Its wiring
adds about 75 fF to each ring node, and the top band runs 8 % slower than on the
schematic at tt (extracted against schematic below). But Magic gives each finger a
junction of half the shared diffusion, about 0.19 um of it a side where the
schematic writes 0.34 um, and at band 0 the extracted ring ran 5 % faster than the
schematic (0.530 against 0.506 GHz at the window bottom, tt, -40 C, 1.26 V, ring
bench, first drawing), so band 0 crossed 0.5 GHz there. Which of the two wins at
which band was not separated further. The circuit was mended, not the drawing: the
band floor went from 53 to 40 fingers, which put band 0 back at 0.484 GHz at worst
(fast, -40 C, 1.26 V, osc bench in make signoff) and cost the top band 1 % (1.175
against 1.165 GHz at slow, 125 C, 1.14 V, osc bench on the first drawing). At ss
with best-case passives band 0 still ran at 0.511 GHz, so the floor is now 34
fingers. Band 0 then runs at 0.486 GHz at worst at that crossing and 0.459 GHz at
worst over the corners (osc bench on the extracted ring, "Range crossings").
Every bench of signoff/robgear.toml now simulates the extracted ring.

`layout/vco.py` draws the block from the kit's device cells (SG13_dev: nmos, pmos,
rppd, cmim) with its placement and wiring written out in the script:

    make layout        # build/gds/vco.gds, then signoff extract and layout/fingers.py
    make layout-png    # doc/vco_layout.png, drawn by the same script
    signoff run signoff/robgear_vco.toml

![vco layout](vco_layout.png)

The picture is the GDS of the script as committed (make layout-png), all layers:
the capacitors at the bottom, the resistors above them, then the device rows with
their Metal4 channels (green) and the Metal3 spines (red) at the right, and the
three ring stages at the top right.

## Ports

Every port is a Metal3 line ending at the top edge, labelled there on Metal3 (text
30/25, pin 30/2); their places are in the figures below.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V; the ring's own supply in the loop (VDD_VCO) |
| VSS | supply | ground, also the substrate tie of every NMOS row |
| VCTRL | in | gate of the fine-path NMOS |
| B0..B4 | in | band code, B4 the MSB |
| IB_VCO | in | 10 uA from the bias block |
| P1, P2, P3 | out | ring nodes; vco_buf takes P3 |

## Floorplan

Bottom to top: the leg filter's eight MIM capacitors (59 pF, 292 um x 143 um, a
fifth of the area); the resistors in one row (the filter's 1540 um rppd in 29
segments of 53.1 um and the start-up's 408 um in 9, joined at alternate ends); the
current-sum mirror, one 183-finger device a row; the reference, fine-path and
start-up NMOS; the band legs in two rows; the fine legs; the fine mirror, switches,
reference PMOS and band-code inverters; the
ring. Each device row has a tie along its foot (substrate for NMOS, well for PMOS,
within 3 um of every device, inside the kit's 20 um latch-up rule), its
transistors' sources and drains on two Metal2 rails under the fingers and its gates
on a Metal2 rail over a poly bar, and a channel above it in which every net of the
row has its own Metal4 track. Terminals climb to their tracks on Metal3 stubs, a
group of three every 20 um along a long device so that no rail carries a band
leg's current far. Nets used in more than one channel, and the ports, join on
Metal3 spines at the right.

## Wires and currents

Extraction is of capacitance only, so the wires' resistance is neither in the
netlist nor measured; the widths are set by hand from the currents. The supplies'
tracks and spines are 4 um wide (about 3.5 mA), as are the largest band leg's
source and drain nets (SB5, NL5, up to 1 mA at the top band); SB4, NL4 and NSUM
are 2 um wide, every other net 0.5 um; where a wide track meets its spine the two
are joined by an array of vias 0.48 um apart. A wide resistor terminal has a via
every 0.6 um along its pad and a row of stubs. From the kit's sheet resistance of
0.088 ohm/sq for Metal2 to Metal4 (the kit's parasitics table), the VDD spine's
590 um at 4 um is about 13 ohm end to end, a few tens of mV at 3.5 mA spread along
it, and SB5's path of about 500 um at 4 um about 11 ohm, a tenth of its leg's
degeneration resistor: estimates by hand, not runs.

## Matching

- The three ring stages are one cell (vco_stage) placed three times: each tail is
  folded into four rows of 15, 15, 15 and 16 fingers under its switching pair, so
  the stages, their internal wiring and their tails are drawn alike.
- The three ring nodes run on tracks of the same length (from the first stage's
  left edge to the spines), 2.4 um apart, each with two neighbours: P1 between VSS
  and P2, P2 between P1 and P3, P3 between P2 and NSUM. Extracted, the three nodes
  carry the same wiring within 1 fF (table below).
- The band legs are drawn common-centroid: each leg in four pieces (the floor's
  34 fingers as 9, 9, 8 and 8; the top leg's 190 as 48, 48, 47 and 47), two in
  each of two rows, placed mirror-wise about the rows' centre and in the opposite
  order in the second row, so that every leg's centre is the centre of both rows
  and a gradient along or across the rows moves every leg alike. Two legs have an
  odd count (21 and 43 fingers), so one of their pieces has a finger more than its
  mirror. The fine legs are mirrored the same way in one row of their own. No
  gradient was simulated; the mismatch row (osc_overlap_mismatch, 5 samples at
  each corner) covers random mismatch only.
- The resistors of each leg sit side by side in the resistor row, at one length
  (7.4 um for band legs, 13.6 um for fine legs), so that their ratios follow their
  widths.

## Reaching DRC and LVS

The kit's DRC deck (KLayout, without density and antenna rules, as signoff runs
it) found off-grid placements, lone vias' pads under the least area, a gate
contact outside its poly at 0.13 um, and the capacitor strap too close to the
plates' TopMetal1; all were mended in the script and the next run was clean
(note "vco: the first drawing's DRC"). The 34-finger floor later shortened a
band-leg row so that one well-tie contact came out 0.165 um wide, which the deck
reads as a contact bar. The tie's contacts are now centred on the grid (note
"vco: a well-tie contact drawn 0.165 um wide"). LVS matched at the first run.
The schematic changed in two places for the drawing: the two 140 um capacitors
became eight of 70 um (the kit's cell stops at 8 pF and a MIM plate at 5625
um2), and the band floor went from 53 to 40 and then 34 fingers (above). The odd
resistor widths are drawn on a 10 nm grid (1.909 um as 1.91 um), inside LVS's
1 %.

## The extracted netlist

Magic extracts every finger as a transistor, about 1,750 of them for the
schematic's 70, which made the osc bench several times slower.
layout/fingers.py joins each transistor's fingers into one finger repeated by m,
which the kit's model simulates exactly as the separate fingers (220.8 fF of gate
capacitance either way on a 96 um / 0.26 um NMOS at tt). Written with the total
width and ng, as the schematic writes it, the model divides its fringe capacitance
by ng and the ring ran 22 % fast (note "vco: the extracted ring's fingers joined
by ng ran 22 % fast"). signoff's
pex check requires the joined netlist to match the schematic and to hold at least
half of Magic's capacitance; it holds all of it.

## Figures

<!-- figures: written by doc/vco_layout.py; edit the generator -->

Made by make vco-compare on 2026-12-22. Written by doc/vco_layout.py.

Ring frequency in GHz at tt, 27 C, 1.2 V, osc bench: the extracted ring (every bench's netlist) against the schematic, at the window bottom, VHOLD and the window top (0.400, 0.450 and 0.785 V); the schematic has no wire loads. A dash is a point the bench leaves out (VHOLD on a band that, or whose neighbour below, runs above 1.0 GHz at the window bottom already).

| band | VWLO extracted | VWLO schematic | VHOLD extracted | VHOLD schematic | VWHI extracted | VWHI schematic | extracted / schematic at VWHI |
|---|---|---|---|---|---|---|---|
| 0 | 0.382 | 0.378 | 0.390 | 0.387 | 0.446 | 0.444 | 1.003 |
| 4 | 0.517 | 0.524 | 0.525 | 0.533 | 0.585 | 0.603 | 0.970 |
| 8 | 0.643 | 0.670 | 0.655 | 0.683 | 0.742 | 0.780 | 0.951 |
| 16 | 0.906 | 0.962 | 0.922 | 0.979 | 1.035 | 1.105 | 0.936 |
| 24 | 1.106 | 1.185 | - | - | 1.248 | 1.345 | 0.928 |
| 31 | 1.248 | 1.344 | - | - | 1.395 | 1.511 | 0.923 |

Wiring capacitance of the extracted ring (Magic, capacitance only) by node, to every other net, from the netlist that every bench simulates. signoff's vco.wiring_fF, the whole cell's, is 10513 fF; the cell's area is 230909 um2 (0.231 mm2).

| node | what it is | wiring fF |
|---|---|---|
| P1 | ring node | 74.9 |
| P2 | ring node | 75.4 |
| P3 | ring node | 74.6 |
| xst1_s | stage 1 tail drain | 101.2 |
| xst2_s | stage 2 tail drain | 101.2 |
| xst3_s | stage 3 tail drain | 101.1 |
| nsum | tail gates, sum diode | 1403.4 |
| nf | fine legs' gates | 789.6 |
| pf | band legs' gates, filter | 806.1 |
| VCTRL | control input | 105.3 |

Ports on the drawn cell (369.2 um x 625.5 um), each a Metal3 line ending at the top edge with its label and pin there, from build/gds/vco.gds:

| port | x at the top edge (um) | width (um) |
|---|---|---|
| VDD | 302.30 | 4.00 |
| VSS | 306.80 | 4.00 |
| VCTRL | 309.55 | 0.50 |
| B0 | 310.55 | 0.50 |
| B1 | 311.55 | 0.50 |
| B2 | 312.55 | 0.50 |
| B3 | 313.55 | 0.50 |
| B4 | 314.55 | 0.50 |
| IB_VCO | 315.55 | 0.50 |
| P1 | 316.55 | 0.50 |
| P2 | 317.55 | 0.50 |
| P3 | 318.55 | 0.50 |

<!-- end of figures -->

## Design failures met on the way

- "vco: the first drawing's DRC".
- "vco: the ring nodes' tracks at the routing pitch loaded each node with 100 fF".
- "vco: the extracted ring's fingers joined by ng ran 22 % fast".
- "vco: band 0 above 0.5 GHz on the extracted ring".
- "vco: band 0 above 0.5 GHz at ss with best-case passives".
- "vco: a well-tie contact drawn 0.165 um wide".
