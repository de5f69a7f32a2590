# Layout of the first integrator

The first integrator, cbsc_int1, is drawn by one Magic script, layout/cbsc_int1.tcl. Every transistor, MIM capacitor and resistor comes from the PDK's device generators in sky130A.tcl, and the logic (sequencer, detector phase gates, DAC decoders, restore gates and the chopper flip-flop) uses the PDK's sky130_fd_sc_hd cells. The script draws the wiring itself and writes build/layout/cbsc_int1.gds, which is not committed.

    make layout                          # build/layout/cbsc_int1.gds
    make layout LAYOUT_TOP=cbsc_det_chop # one leaf alone, for its own DRC and LVS
    make plot                            # doc/cbsc_int1_layout.png from the GDS

The script has one section for each leaf (int1_sc, cbsc_ramp, cbsc_preset, cbsc_cmr, cbsc_seq, cbsc_det_chop) and a last one that places the leaves and joins them. Device sizes are read from the `size` table at its head, and each leaf is drawn in its own coordinates, so a leaf can be redrawn without touching the others.

![cbsc_int1](cbsc_int1_layout.png)

The picture is drawn by `make plot` from the GDS that `make layout` writes at the commit that carries it. Wells, implants and markers are hidden.

## Floorplan

int1_sc lies on top: the capacitor array, a channel for the plate nets, and the row of switches with their kit cells. Below it one joining channel carries the block's ports and the nets that several leaves share, with the chopper flip-flop (xchop) under it. The core lies beneath the channel. The sequencer is at the foot of the core, with the ramp's steering switches on its left, so that E1, E1B, E2, E2B and EN run straight across from the sequencer's control tracks into the ramp. The chopped detector stands on the sequencer, its decision and equaliser window dropping onto the sequencer's tracks, and the preset stands beside the detector on the P and PB tracks. The common-mode restore is at the right end of the sequencer.

| Cell | Width (um) | Height (um) |
|---|---|---|
| cbsc_int1 | 179.9 | 330.8 |
| int1_sc | 162.5 | 123.7 |
| cbsc_det_chop | 55.6 | 112.2 |
| cbsc_seq | 68.3 | 66.0 |
| cbsc_ramp | 41.2 | 69.8 |
| cbsc_cmr | 40.7 | 62.4 |
| cbsc_preset | 14.4 | 28.9 |

The block's area is 59,526 um² (cbsc_int1.area_um2 of `signoff run signoff/cbsc_int1.toml`). The sequencer and the detector hold high-resistance poly and are flattened into the top cell, because Magic's GDS output drops the RPM layer of a subcell under parent paint. int1_sc is placed so that its virtual-ground ports fall straight onto the detector's inputs, and VGP and VGN run down side by side on metal4 with the same length.

Each leaf is a stack of device rows and routing channels. A channel holds one metal3 track per net, metal2 stubs come up or down from the device contacts, and metal4 carries nets between channels and up to the leaf's upper edge, where the level above picks them up. Metal5 is used only over the capacitor array. The script books every metal rectangle to its net and stops on a short before Magic's DRC runs.

## Matching structures

**Capacitor array.** Cs1 (4 units per side) and Cf1 (16 units per side) are 0.25 pF MIM units of W = L = 11.03 um in one array of 5 by 8, with a ring of 30 dummy units around it. Each of the four groups has its centroid at the middle of the array (row 2, column 3.5):

| Row | Units (a: Cs1 p, b: Cs1 n, c: Cf1 p, d: Cf1 n) |
|---|---|
| 4 | c d c d d c d c |
| 3 | d c d a a c d c |
| 2 | c d b b b b d c |
| 1 | c d c a a d c d |
| 0 | c d c d d c d c |

The top plates face the virtual grounds (TOPP and TOPN for Cs1, VGP and VGN for Cf1) and the bottom plates are driven (BOTP and BOTN, OUTP and OUTN), as in int1_sc. Top plates are joined on metal5 lanes over each row, through a via4 beside each plate, because nothing may be stacked on the cap contact. Bottom plates are joined on metal1 lanes of 0.3 um under each row, through a via stack in each unit's own bottom-plate border. Metal1 sits further from the metal3 bottom plates than metal2 does, so a lane that passes under the other side's units couples less to them. The p-side lanes leave to metal4 trunks on the left of the array and the n-side lanes to the right. Both plates of every dummy are tied to VSS.

**Top-plate switches.** Each side's transfer switch is a transmission gate of an nfet_01v8_lvt (W = 4 um) and an pfet_01v8_lvt drawn as two single fingers of 8 um at L = 0.35 um, so that both its terminals leave upward to the array channel. The p side mirrors the n side about the middle of the array.

**Detector input pair and chopper.** The pair (W = 150 um, L = 0.5 um per side) is 20 single-finger units of 15 um in ABBA order in one row, in a well of its own tied to the common source. Metal1 covers only the upper 15% of each drain and source strip, where the strip leaves upward. The chopper and equaliser switches stand in one row at the detector's foot, four rows below the pair: the straight, crossed and equaliser switches of GA, then those of GB in mirror order. The XNOR and the three phase gates are kit cells in the row beneath them.

**Detector mirrors.** The bias reference's ten 1 um fingers (L = 2 um) stand five on each side of the mirror's two, and the tails' fingers (58 for the first stage, 29 for the second) are of the same size as the PMOS mirror's single finger.

**Ramp units.** The 8 coarse units and the fine unit form one common-centroid row each for the PMOS sources, PMOS cascodes, NMOS cascodes and NMOS sinks, with the fine unit in the middle. The two source rows end in a dummy unit at each side. The PMOS steering switches are L = 0.25 um (W = 24 um coarse, W = 2 um fine).

**Sequencer.** The kit cells stand in one row, with a tap cell at each end and no more than 10 um of cells between taps. The four RC delays lie in a band under the row: each res_high_po_0p35 stands upright under its MIM capacitor, whose bottom plate is VSS, and the NMOS that empties the limit capacitor between phases sits at the band's start.

## Verification

| Check | Command | Result |
|---|---|---|
| Shorts between nets, by the script | `make layout` | none |
| Magic DRC, full rules | `make layout` | 0 errors |
| DRC, the PDK's KLayout deck and Magic's full rules | `signoff run signoff/cbsc_int1.toml` | pass |
| LVS against spice/cbsc_int1.spice and the leaf schematics | same | match |
| Extraction (capacitance only) | same | written |
| transfer_time at ss_cold, extracted cbsc_int1 | same | 88.6 ns against 80 ns, not met |
| Planted fault: one Cf1 unit typed as the other side's | same | caught by LVS |

Each leaf was also drawn alone (`make layout LAYOUT_TOP=leaf`) and matched its own schematic with `signoff extract` while the block was being drawn. Antenna and density rules are not run.

signoff/cbsc_int1.toml lists cbsc_int1 alone. The transfer bench's second stage, clock generator and bias generator are included as schematics, because a cell listed without a layout would hold the row to the schematic. The row is therefore judged on the extracted cbsc_int1.

## Control nets

The wiring capacitance of each control net below is summed over every other net in the extracted netlist that `signoff extract signoff/cbsc_int1.toml cbsc_int1` writes. S and SB are ports and include the joining channel up to the block's edge. CHOP and CHOPB run from the flip-flop through the joining channel and down the detector to its phase gates.

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| P | 19.3 | PB | 11.9 |
| E1 | 15.6 | E1B | 18.9 |
| E2 | 13.6 | E2B | 14.1 |
| EN | 19.2 | EQ | 12.1 |
| DET | 11.8 | S | 45.0 |
| SB | 34.2 | CHOP | 37.4 |
| CHOPB | 38.8 | VCMFB | 151.4 |

## Parasitics on the signal path

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| VGP | 469 | OUTP 197, VGN 114, VSS 65 |
| VGN | 482 | OUTN 199, VGP 114, VSS 59 |
| OUTP | 500 | VGP 197, VSS 142, OUTN 81 |
| OUTN | 511 | VGN 199, VSS 119, OUTP 81 |
| detector first-stage output A1 | 45 | common source 20, B1 9 |
| detector first-stage output B1 | 47 | common source 24, A1 9 |

The 197 fF between each virtual ground and its output is the fringe of the Cf1 units' top plates over their own bottom plates, about 5% of Cf1. Cs1 gains a similar share, so the Cs1/Cf1 ratio is kept. The coupling between VGP and VGN comes from the metal5 lanes that pass over the other side's units, and the coupling between OUTP and OUTN mostly from the bottom-plate lanes under the other side's units.

## Transfer time

The transfer bench at ss_cold gives these times per step, from `signoff run signoff/cbsc_int1.toml` on the extracted block and from the same bench with cbsc_int1 taken from its schematic (the configuration with `layout = ""`).

| Step | Transfer, extracted (ns) | Transfer, schematic (ns) |
|---|---|---|
| 0 | 88.6 (not finished) | 42.8 |
| 1 | 88.6 (not finished) | 43.6 |
| 2 | 64.5 | 30.8 |
| 3 | 55.8 | 24.1 |
| 4 | 50.4 | 26.5 |
| 5 | 49.4 | 20.9 |

The layout adds time in three places. The table reads them from the bench's samples and, for the slope, from a two-step slice of the same deck with more nodes saved, run with ngspice on the extraction made before the bottom-plate lanes moved to metal1.

| Quantity | Extracted | Schematic |
|---|---|---|
| Preset pulse, PH2 rising to P falling (ns) | 13.4 | 10.5 |
| Coarse ramp slope of y1 (mV/ns) | 35 | 56 |
| Crossing to E1 falling, coarse (ns) | 3.6 to 6.6 | 2.2 to 3.1 |
| Fine ramp, E1 falling to E2 falling (ns) | 26 to 32 | 4.5 to 12.9 |

The fine ramp returns the coarse ramp's overshoot at an eighth of its slope, so each nanosecond of coarse-crossing delay costs about eight nanoseconds of fine ramp. The coarse delay is set mostly by the detector, and it grows both from the slower virtual-ground slope and from the detector's own layout. In the detector block testbench at ss_cold (outside CI), the extracted cbsc_det_chop takes 3.7 to 4.9 ns on a fine crossing against 1.8 to 2.5 ns on its schematic. The extracted input pair carries twice the drain area and perimeter of the schematic on A1 and B1 (43.5 um² and 306 um against 21.8 um² and 153 um), because each of its single-finger units has a drain strip of its own, while the schematic's nf = 10 device shares each drain between two fingers. Removing every wiring capacitance of A1 and B1 from the extracted netlist gains only 0.45 ns of the 2 ns.

## Open points

- transfer_time is not met on the extraction: the two full-scale steps do not finish within the phase.
- The input pair should be drawn with drains shared between neighbouring fingers of one side (A BB AA BB ... A), which brings its drain area back to the schematic's.
- The coarse ramp is a third slower than on the schematic. The extraction adds about 0.3 pF on each output (142 fF to VSS and twice the 81 fF to the other output) and 114 fF between the virtual grounds, which counts twice for a differential step. Moving the array's bottom-plate lanes into the gaps between rows would remove most of the coupling between the outputs.
- The preset pulse is 2.9 ns longer than on the schematic. Its cause was not isolated.
- CHOP and CHOPB carry 37 and 39 fF, above the 20 fF aimed at, because they climb the whole detector from its foot. They change only at the start of PH1, outside the transfer.
