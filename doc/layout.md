# Layout of the first integrator

The first integrator, cbsc_int1, is drawn by one Magic script, layout/cbsc_int1.tcl. Every transistor, MIM capacitor and resistor comes from the PDK's device generators in sky130A.tcl, and the logic (sequencer, detector phase gates, DAC decoders, restore gates and the chopper flip-flop) uses the PDK's sky130_fd_sc_hd cells. The script draws the wiring itself and writes build/layout/cbsc_int1.gds, which is not committed.

    make layout                          # build/layout/cbsc_int1.gds
    make layout LAYOUT_TOP=cbsc_det_chop # one leaf alone, for its own DRC and LVS
    make plot                            # doc/cbsc_int1_layout.png from the GDS

The script has one section for each leaf (int1_sc, cbsc_ramp, cbsc_preset, cbsc_cmr, cbsc_seq, cbsc_det_chop) and a last one that places the leaves and joins them. Device sizes are read from the `size` table at its head, and each leaf is drawn in its own coordinates, so a leaf can be redrawn without touching the others.

![cbsc_int1](cbsc_int1_layout.png)

The picture is drawn by `make plot` from the GDS that `make layout` writes at the commit that carries it. Wells, implants and markers are hidden.

## Floorplan

int1_sc lies on top: the capacitor array, a channel for the plate nets, and the row of switches with their kit cells. Below it one joining channel carries the block's ports and the nets that several leaves share, with the chopper flip-flop (xchop) under it. The core lies beneath the channel. The sequencer is at the foot of the core, with the ramp's steering switches on its left, so that E1, E1B, E2, E2B and EN run straight across from the sequencer's control tracks into the ramp. The chopped detector stands on the sequencer, its decision and equaliser window dropping onto the sequencer's tracks, and the preset stands beside the detector on the P and PB tracks. Inside the detector the kit cells lie at the foot, the third stage sits next to the second stage's mirror, and the input pair lies above the second stage with the chopper and equaliser switches in the same row, right of the pair's well, so that the virtual grounds and GA and GB stay in the channel under the pair. The common-mode restore is at the right end of the sequencer.

| Cell | Width (um) | Height (um) |
|---|---|---|
| cbsc_int1 | 179.9 | 324.1 |
| int1_sc | 162.5 | 123.7 |
| cbsc_det_chop | 60.5 | 106.0 |
| cbsc_seq | 68.3 | 61.2 |
| cbsc_ramp | 41.2 | 69.8 |
| cbsc_cmr | 40.7 | 62.4 |
| cbsc_preset | 14.4 | 28.9 |

The block's area is 58,322 um² (cbsc_int1.area_um2 of `signoff run signoff/cbsc_int1.toml`). The sequencer and the detector hold high-resistance poly and are flattened into the top cell, because Magic's GDS output drops the RPM layer of a subcell under parent paint. int1_sc is placed so that its virtual-ground ports fall straight onto the detector's inputs, and VGP and VGN run down side by side on metal4 with the same length.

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

The top plates face the virtual grounds (TOPP and TOPN for Cs1, VGP and VGN for Cf1) and the bottom plates are driven (BOTP and BOTN, OUTP and OUTN), as in int1_sc. The lanes of the Cf1 plates and of BOTP and BOTN lie in the 1.6 um gaps between rows, where they pass no plate of the other side. Each gap holds one metal5 lane for a virtual ground (VGP in the even gaps, VGN in the odd ones, gap k being above row k) and two metal1 lanes of 0.3 um: the output of the same parity in the lower slot, and BOTP or BOTN, taken from the row above, in the upper slot. A unit meets its virtual-ground lane through a metal4 stub and a via4 in the corner beside its plate, because nothing may be stacked on the cap contact, and its output or Cs1 bottom-plate lane through a metal2 stub from its own bottom-plate border. TOPP and TOPN keep a metal5 lane over their rows. The p-side lanes leave to metal4 trunks on the left of the array and the n-side lanes to the right. Both plates of every dummy are tied to VSS, the dummies' bottom plates on short metal1 lanes to the VSS trunks.

**Top-plate switches.** Each side's transfer switch is a transmission gate of an nfet_01v8_lvt (W = 4 um) and an pfet_01v8_lvt drawn as two single fingers of 8 um at L = 0.35 um, so that both its terminals leave upward to the array channel. The p side mirrors the n side about the middle of the array.

**Detector input pair and chopper.** The pair (W = 150 um, L = 0.5 um per side) is drawn as two-finger units in the order A BB AA BB AA BB AA BB AA BB A, in one row in the VDD well. Each two-finger unit shares its drain strip between two fingers of one side, as the schematic's nf = 10 devices do, so A1 and B1 each carry 21.75 um² and about 153 um of drain junction. The end units of A are two fingers of 7.5 um rather than one of 15 um, because a lone finger's drain strip would give A1 a fifth more junction than B1. Both centroids lie at the middle of the row. Metal1 covers only the upper 15% of each drain and source strip, where the strip leaves upward, and each unit's sources are strapped below its drain via. The straight, crossed and equaliser switches of GA, then those of GB in mirror order, stand in the pair's row right of its well, with a substrate tap under them. The XNOR and the three phase gates are kit cells at the detector's foot.

**Detector mirrors.** The bias reference's ten 1 um fingers (L = 2 um) stand five on each side of the mirror's two, and the tails' fingers (58 for the first stage, 29 for the second) are of the same size as the PMOS mirror's single finger.

**Ramp units.** The 8 coarse units and the fine unit form one common-centroid row each for the PMOS sources, PMOS cascodes, NMOS cascodes and NMOS sinks, with the fine unit in the middle. The two source rows end in a dummy unit at each side. The PMOS steering switches are L = 0.25 um (W = 24 um coarse, W = 2 um fine).

**Sequencer.** The kit cells stand in one row, with a tap cell at each end and no more than 10 um of cells between taps. The coarse-ramp limit and the three RC delays lie in a band under the row. At the band's start the limit's ramp unit (the ramp's source and cascode PMOS, W = 4 um at L = 1 um and 0.5 um) stands in its own well with an n tap to VDD, followed by the NMOS that empties the limit capacitor between phases and by the 13.1 um MIM capacitor, whose bottom plate is VSS. The unit's gates take VBP and VBPC from a short channel under the unit, whose tracks leave the sequencer's left edge. In the top cell the ramp's own VBP and VBPC tracks are stretched to its right edge and brought down beside the ramp on metal4 to those tracks. The drops stand 2.4 um clear of the ramp's OUTN riser. A first placement 0.8 um from it gave 3.0 fF between OUTN and VBP on the extraction, against 1.4 fF now. In each RC delay (arm, preset and equaliser) the res_high_po_0p35 stands upright under its MIM capacitor. The delays start 33 um into the band, where they stood before the limit was changed, so that their resistors' stubs clear those that come down from the row.

## Verification

| Check | Command | Result |
|---|---|---|
| Shorts between nets, by the script | `make layout` | none |
| Magic DRC, full rules | `make layout` | 0 errors |
| DRC, the PDK's KLayout deck and Magic's full rules | `signoff run signoff/cbsc_int1.toml` | pass |
| LVS against spice/cbsc_int1.spice and the leaf schematics | same | match |
| Extraction (capacitance only) | same | written |
| transfer_time at ss_cold, extracted cbsc_int1 | same | 78.7 ns against 80 ns, met (CI run of 24155f5, with the 13.1 um limit capacitor; 78.6 ns in the CI run of 2b0e2db, 77.1 ns before the chopper drivers became nor3_2) |
| Planted fault: one Cf1 unit typed as the other side's | same | caught by LVS |

Each leaf was also drawn alone (`make layout LAYOUT_TOP=leaf`) and matched its own schematic with `signoff extract` while the block was being drawn. Antenna and density rules are not run.

signoff/cbsc_int1.toml lists cbsc_int1 alone. The transfer bench's second stage, clock generator and bias generator are included as schematics, because a cell listed without a layout would hold the row to the schematic. The row is therefore judged on the extracted cbsc_int1.

## Control nets

The wiring capacitance of each control net below is summed over every other net in the extracted netlist that `signoff extract signoff/cbsc_int1.toml cbsc_int1` writes for the layout at this commit. S and SB are ports and include the joining channel up to the block's edge. CHOP and CHOPB run from the flip-flop through the joining channel and down the detector to its phase gates at the foot.

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| P | 19.1 | PB | 11.8 |
| E1 | 15.7 | E1B | 19.1 |
| E2 | 13.7 | E2B | 14.3 |
| EN | 19.3 | EQ | 12.1 |
| DET | 11.8 | S | 43.7 |
| SB | 33.3 | CHOP | 36.9 |
| CHOPB | 38.4 | VCMFB | 149.2 |

## Parasitics on the signal path

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| VGP | 359 | OUTP 197, VSS 59, VGN 29 |
| VGN | 366 | OUTN 199, VSS 56, VGP 29 |
| OUTP | 443 | VGP 197, VSS 123, VDD 43 |
| OUTN | 455 | VGN 199, VSS 127, OUTP 28 |
| detector first-stage output A1 | 35 | common source 10, B1 9 |
| detector first-stage output B1 | 35 | common source 13, A1 9 |
| detector second-stage output X | 12 | VSS 5, M 3 |

The 197 fF between each virtual ground and its output is the fringe of the Cf1 units' top plates over their own bottom plates, about 5% of Cf1. Cs1 gains a similar share, so the Cs1/Cf1 ratio is kept. Most of the remaining coupling between VGP and VGN comes from the TOPP and TOPN lanes over the rows, which meet the virtual grounds through the transfer switches during PH2.

## Transfer time

The transfer bench at ss_cold gives these times per step. The extracted column comes from `signoff run signoff/cbsc_int1.toml` on the extraction of the layout with the unit-current limit and the detector's 9.5 um loads; with the 8.5 um loads of this commit the same run gives 77.1 ns for the row, and the schematic column from the same bench with cbsc_int1 taken from its schematic (the configuration with `layout = ""`), recorded before the redraw and with the earlier RC limit in the sequencer.

| Step | Transfer, extracted (ns) | Transfer, schematic (ns) |
|---|---|---|
| 0 | 78.5 | 42.8 |
| 1 | 75.2 | 43.6 |
| 2 | 57.7 | 30.8 |
| 3 | 48.2 | 24.1 |
| 4 | 42.5 | 26.5 |
| 5 | 41.7 | 20.9 |

The layout still adds time in three places, read from the same run's samples. The schematic figures come from the earlier schematic run.

| Quantity | Extracted | Schematic |
|---|---|---|
| Preset pulse, PH2 rising to P falling (ns) | 13.1 to 13.2 | 10.5 |
| Crossing to E1 falling, coarse (ns) | 3.4 to 5.3 | 2.2 to 3.1 |
| Fine ramp, E1 falling to E2 falling (ns) | 18.0 to 30.5 | 4.5 to 12.9 |

The fine ramp returns the coarse ramp's overshoot at an eighth of its slope, so each nanosecond of coarse-crossing delay costs about eight nanoseconds of fine ramp. The coarse delay is set mostly by the detector and by the slope of the virtual grounds, which the wiring on the outputs and between the virtual grounds slows. The changes that brought the row from 88.6 to 78.3 ns were measured one after another with `signoff run signoff/cbsc_int1.toml --only spec`:

| Change | transfer_time (ns) |
|---|---|
| Input pair with shared drains | 88.6 |
| Chopper switches beside the pair, third stage next to the second | 85.7 |
| Virtual-ground lanes in the gaps between rows | 82.4 |
| Output and Cs1 bottom-plate lanes in the gaps, OUTP and OUTN risers kept apart | 78.3 |

With the coarse-ramp limit timed by a ramp unit the row gives 78.5 ns (`signoff run signoff/cbsc_int1.toml`, extracted, ss_cold, detector loads of 9.5 um), and 77.1 ns with the 8.5 um loads. With the chopper switch drivers of nor3_2 (see the note on the level test in doc/failures.md) the CI run of commit 2b0e2db gives 78.6 ns, the first transfer's fine ramp taking 1.2 ns longer; why a driver that is idle during the ramps lengthens the fine ramp was not traced. With the unit, the preset ends 0.2 ns sooner, because act_d no longer drives the RC limit's resistor. The coarse ramps and both crossing delays stay within 0.1 ns of the run before, but the fine ramp of the slowest step takes 0.5 ns longer. Copies of the extracted netlist run with the bench's deck (not committed) gave 78.45 ns without the unit's two transistors, and 78.05 ns with the old resistor and its 20 by 20 um capacitor hung on act_d again, whose fine ramp is 0.6 ns shorter. The fine ramp's length therefore moves by about half a nanosecond with the timing of act_d, not with the unit or its bias wiring. How act_d reaches the fine ramp was not traced.

The detector's block testbench (benches/blocks/cbsc_det_chop_tb.sp at ss_cold, run with ngspice outside CI and with the extracted leaf included instead of its schematic) gives 2.7 to 4.6 ns on a fine crossing with the redrawn pair, against 1.5 to 2.5 ns on the schematic. The second stage's output X was the larger load: in the same stimulus, removing the wiring capacitance of X and of its mirror node M from the extracted netlist took about 1.2 ns off a fine crossing, and keeping the third stage next to the second took X from 18 to 12 fF.

## Open points

- transfer_time is met on the extraction with 2.9 ns of margin at ss_cold. The detector's fine-crossing delay is still one to two nanoseconds above its schematic's.
- The fine ramp of the slowest step moves by about half a nanosecond with the timing of act_d in the sequencer, for a cause not yet traced.
- VBP and VBPC come down beside the ramp's OUTN riser, which couples 1.4 fF onto them. A route down the ramp's left edge and under it brings that under 0.1 fF (OUTP then couples 0.8 fF to the two together) and gave the same transfer_time; it is not in this release.
- The preset pulse is 2.6 to 2.7 ns longer than on the schematic and was not shortened. The preset delay's res_high_po is drawn as four upright segments, each with a head resistance of its own, its RC node carries 14 fF of wiring beside the 8 by 8 um MIM capacitor, and act, act_d and act_n carry 49, 25 and 26 fF. In the transfer bench at ss_cold on the extraction (commit 8a88f08, the deck that signoff sim wrote, with more nodes saved) the edges come at these times after PH2 rises: PH2D 2.4 ns, act 3.7 ns, P rising 4.0 ns, EQ falling 7.5 ns, the gate-to-VCMI switches off 8.1 ns, the chopper switch gates GS or GX up 9.2 to 9.9 ns, act_d 12.5 ns, P falling 13.1 ns and E1 rising 14.9 ns. The RC of the preset delay takes 7.2 ns from act to its threshold and its reading inverters 1.6 ns more, and E1 rises 1.8 ns after P falls. Shortening both windows' resistors moves the equaliser's release towards the end of the preset at ff_hot (design failures, first transfer after reset slowed by the virtual-ground common mode), so the preset can only be brought near its budget once the two windows no longer scale together.
- CHOP and CHOPB carry 37 and 38 fF, above the 20 fF aimed at, because the phase gates stay at the detector's foot. They change only at the start of PH1, outside the transfer.
