# Layout of the first integrator

The first integrator, cbsc_int1, is drawn by one Magic script, layout/cbsc_int1.tcl. Every transistor, MIM capacitor and resistor comes from the PDK's device generators in sky130A.tcl, and the sequencer, the DAC decoders and the output inverter are the PDK's sky130_fd_sc_hd cells. The script draws the wiring itself and writes build/layout/cbsc_int1.gds, which is not committed.

    make layout                      # build/layout/cbsc_int1.gds
    make layout LAYOUT_TOP=cbsc_det  # one leaf alone, for its own DRC and LVS
    make plot                        # doc/cbsc_int1_layout.png from the GDS

The script has one section for each leaf (int1_sc, cbsc_ramp, cbsc_preset, cbsc_cmr, cbsc_seq, cbsc_det) and a last one that places the leaves and joins them. Device sizes are read from the `size` table at its head, and each leaf is drawn in its own coordinates, so a leaf can be redrawn without touching the others.

![cbsc_int1](cbsc_int1_layout.png)

The picture is drawn by `make plot` from the GDS that `make layout` writes at the commit that carries it. Wells, implants and markers are hidden.

## Floorplan

int1_sc lies on top: the capacitor array, a channel for the plate nets, and the row of switches and their kit cells. Below it a single channel joins it to the cbsc core, whose leaves stand side by side from left to right: cbsc_cmr, cbsc_ramp, cbsc_det, cbsc_preset and cbsc_seq.

| Cell | Width (um) | Height (um) |
|---|---|---|
| cbsc_int1 | 259.5 | 222.9 |
| int1_sc | 162.5 | 122.9 |
| cbsc_det | 58.9 | 63.1 |
| cbsc_ramp | 45.2 | 69.2 |
| cbsc_preset | 14.4 | 28.4 |
| cbsc_cmr | 40.7 | 57.4 |
| cbsc_seq | 90.0 | 50.4 |

The block's area is 57,838 um² (cbsc_int1.area_um2 of `signoff run signoff/cbsc_int1.toml`). int1_sc is placed so that VGP and VGN run equally far (77 um) along the joining channel to the detector's inputs.

Each leaf is a stack of device rows and routing channels. A channel holds one metal3 track per net; metal2 stubs come up or down from the device contacts, and metal4 carries nets between channels and up to the leaf's upper edge, where the level above picks them up. Metal5 is used only over the capacitor array. The script books every metal rectangle to its net and stops on a short before Magic's DRC runs.

## Matching structures

**Capacitor array.** Cs1 (4 units per side) and Cf1 (16 units per side) are 0.25 pF MIM units of W = L = 11.03 um in one array of 5 by 8, with a ring of 30 dummy units around it. Each of the four groups has its centroid at the middle of the array (row 2, column 3.5):

| Row | Units (a: Cs1 p, b: Cs1 n, c: Cf1 p, d: Cf1 n) |
|---|---|
| 4 | c d c d d c d c |
| 3 | d c d a a c d c |
| 2 | c d b b b b d c |
| 1 | c d c a a d c d |
| 0 | c d c d d c d c |

The top plates face the virtual grounds (TOPP and TOPN for Cs1, VGP and VGN for Cf1) and the bottom plates are driven (BOTP and BOTN, OUTP and OUTN), as in int1_sc. Top plates are joined on metal5 lanes over each row, through a via4 beside each plate, because nothing may be stacked on the cap contact. Bottom plates are joined on metal2 lanes under each row, through a via2 in each unit's own bottom-plate border. The p-side lanes leave to metal4 trunks on the left of the array and the n-side lanes to the right. Both plates of every dummy are tied to VSS.

**Detector input pair.** The pair (W = 200 um, L = 0.15 um per side) is 20 single-finger units of 10 um per side in ABBA order in one row, in a well of its own tied to the common source. Metal1 covers only the lower 15% of each drain and source strip, where the strip leaves downward, which halves the metal coupling between each drain and the common source. The detector of this release has no chopper, so none is drawn.

**Detector mirrors.** The bias reference's ten 1 um fingers (L = 2 um) stand five on each side of the mirror's one, and the tail's fifty 1 um fingers (L = 1 um) are two devices of 25 fingers of the same size as the PMOS mirror's single finger.

**Ramp units.** The 8 coarse units and the fine unit form one common-centroid row each for the PMOS sources, PMOS cascodes, NMOS cascodes and NMOS sinks, with the fine unit in the middle. The two source rows end in a dummy unit at each side.

**Sequencer.** The kit cells stand in one row, with a tap cell at each end and no more than 10 um of cells between taps. The preset delay's res_high_po_0p35 (L = 34 um) stands upright at the row's start, next to the delay inverters, and its 8 by 8 um MIM capacitor lies under the row's start.

## Verification

| Check | Command | Result |
|---|---|---|
| Shorts between nets, by the script | `make layout` | none |
| Magic DRC, full rules | `make layout` | 0 errors |
| DRC, the PDK's KLayout deck and Magic's full rules | `signoff run signoff/cbsc_int1.toml` | pass |
| LVS against spice/cbsc_int1.spice and the leaf schematics | same | match |
| Extraction (capacitance only) | same | written |
| transfer_time at ss_cold, extracted cbsc_int1 | same | 90.1 ns against 80 ns, not met |
| Planted fault: one Cf1 unit typed as the other side's | same | caught by LVS |

Each leaf was also drawn alone (`make layout LAYOUT_TOP=leaf`) and passed the same DRC and LVS against its own schematic while the block was being drawn. Antenna and density rules are not run.

signoff/cbsc_int1.toml lists cbsc_int1 alone. The transfer bench's second stage, clock generator and bias generator are included as schematics, because a cell listed without a layout would hold the row to the schematic. The row is therefore judged on the extracted cbsc_int1.

## Transfer time

The transfer bench at ss_cold gives these times per step. The extracted figures come from `signoff run signoff/cbsc_int1.toml`. The schematic figures come from the same bench and configuration with cbsc_int1 taken from its schematic with the estimated wire loads that it carried before it was drawn.

| Step | y1 reached, extracted (V) | Transfer, extracted (ns) | Transfer, schematic (ns) |
|---|---|---|---|
| 0 | 0.26 | 54.3 | 29.0 |
| 1 | 0.50 | 54.9 | 28.7 |
| 2 | 0.05 | 76.8 | 35.4 |
| 3 | -0.34 | 84.4 | 67.7 |
| 4 | -0.65 | 90.1 (not finished) | 90.2 (not finished) |

On the extraction the preset pulse lasts 8.0 ns instead of 5.5 ns, and the delay from the crossing to the end of the coarse ramp is 5.8 to 6.8 ns instead of 1.9 to 2.7 ns. Two causes were found:

- The kit cells' SPICE netlists carry no junction areas, so every schematic simulation of the sequencer and the other kit logic leaves out their drain capacitance. Extracted, the same cells carry it together with their wiring, and the gates of the preset delay switch three to five times slower at ss_cold (sequencer block testbench on its extraction, outside CI), while the delay's RC part grows by only 10%.
- The detector's own wiring, chiefly 52 fF between each first-stage output and the common source from the pair's unit fingers, doubles its crossing delays at ss_cold (detector block testbench on its extraction, outside CI: 2.9 ns against 1.7 ns on a coarse crossing, 5.0 ns against 2.6 ns on a fine one).

## Parasitics

The figures below are the wiring capacitance of the extracted netlist that `signoff extract signoff/cbsc_int1.toml cbsc_int1` writes, summed over every other net.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| VGP | 473 | OUTP 201, VGN 117, VSS 60 |
| VGN | 476 | OUTN 203, VGP 117, VSS 58 |
| OUTP | 496 | VGP 201, VSS 126, OUTN 100 |
| TOPP | 142 | BOTP 55, VGP 38 |
| detector first-stage output A1 | 70 | common source 52, B1 9 |
| detector common source S | 232 | VSS 95 (its well), A1 52, B1 46 |

The 202 fF between each virtual ground and its output is the fringe of the Cf1 units' top plates over their own bottom plates, about 5% of Cf1. Cs1 gains a similar share, so the Cs1/Cf1 ratio is kept. The coupling between VGP and VGN comes from the metal5 lanes that pass over the other side's units; it does not move the charge balance at the end of a transfer.

## Open points

- The transfer row is not met on the extraction, as it was not on the schematic, and the extraction adds 15 to 40 ns to the steps that do finish.
- The chopped detector, the sequencer's new delay and the other redrawn leaves will replace their sections of the script when they land.
- The sequencer's channel runs the length of its row, so nets such as act reach 40 fF; the cells are placed in netlist order.
