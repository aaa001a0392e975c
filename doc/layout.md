# Capacitor array layout

The array (cell cdac) is drawn by layout/cdac.py with gdstk, from the same plate sizes in sizing/array_check.py that generate design/cdac.sp, so the drawing and the schematic cannot drift apart. `make layout` writes build/layout/cdac.gds, checks every plate against the kit's own cap_cmim, and renders the picture below. Both banks together measure 354.1 x 122.3 um (43,318 um2 by signoff).

![The two banks, Metal3 to TopMetal1](../layout/cdac.png)

The picture is layout/cdac.png, made by `make layout` (KLayout renders build/layout/cdac.gds with the kit's layer colours through layout/render.py). It shows Metal3, Metal4, Metal5, MIM and TopMetal1 with their vias.

## Floorplan

Each bank is a grid of 29 columns by 17 rows of 5.6 um cells, inside a ring of dummy units, 31 by 19 cells in all. The p bank sits on the left and the n bank is its mirror image about the vertical axis between them. The bottom plates leave both banks at the bottom edge, where the drivers and switches will sit, on one horizontal Metal3 bus per capacitor. The bus of c0 is nearest the array and c13 is the lowest. The top plate of each bank is a TopMetal1 mesh above its array.

| Item | Size |
|---|---|
| Cell pitch | 5.6 um in x and y |
| Unit plate (MIM) | 3.2 x 3.2 um, 15.87 fF by the model |
| Unit bottom plate (Metal5) | 4.4 x 4.85 um, with a Via4 tab along its top edge |
| Metal4 tracks | 0.2 um wide at 0.42 um pitch, ten slots under each column |
| Metal3 buses | 0.5 um wide at 1.0 um pitch, 14 a bank |
| Gap between the banks | 4 um, bridged on Metal5 by vss |

## Plates

Every plate, unit or single, is a cell of its own that repeats what the kit's cap_cmim PCell draws for that size: the MIM, the Vmim array, the TopMetal1 over the vias and 0.6 um of Metal5 around the MIM. The Metal5 is extended upwards into a tab that carries the Via4 to the plate's Metal4 track, 0.81 um clear of the MIM. The single plates c0 to c5 are centred on their cell like the units.

layout/check_plates.py loads each plate cell of the GDS into KLayout, builds the kit's cmim PCell (library SG13_dev, model cap_cmim) of the same w and l, one at a time, and requires the same MIM, Vmim and TopMetal1 and a Metal5 that covers the kit's. `make layout` keeps the GDS only if all seven sizes pass. No guard ring or PWell block is drawn, so Magic extracts cap_cmim and never cap_rfcmim.

## Placement

The placement is common centroid about the centre cell of each bank. Every capacitor from c6 to c13 is placed in pairs of cells that are point-symmetric about the centre, so a linear gradient of the oxide thickness cancels in every one of them. The pairs are handed out by distance from the centre, the smallest capacitor first, so c6 sits innermost and c13 fills the outer cells.

c6, c7, c9, c10 and c11 have odd unit counts (3, 5, 19, 35 and 65), which leaves one unit each off the symmetry. These five units and the single plates c0 to c5 take the eleven middle cells of the centre row. The leftover units are placed closest to the centre and the single plates outside them, largest first, because the error a linear gradient causes in a plate grows with its capacitance times its distance from the centre. The leftover unit of c6 takes the centre cell, so c6 stays centred, and the others move their capacitor's centroid by 0.17 um (c11) to 1.12 um (c7).

The map of the p bank follows, top row first (capacitor index, d for a dummy). It is printed by `python3 layout/cdac.py --gds build/layout/cdac.gds --map`.

```
 d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d
 d 13 13 13 13 13 13 13 13 13 13 12 12 12 12 12 12 12 12 12 13 13 13 13 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 13 13 12 12 12 12 12 12 12 12 12 12 12 12 13 13 13 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 13 12 12 12 12 11 11 11 11 11 11 12 12 12 12 12 13 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 13 12 12 12 11 11 11 11 11 11 11 11 11 12 12 12 13 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 12 12 12 11 11 10 10 10 10 10 10 10 11 11 12 12 12 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 12 12 11 11 10 10 10  9  9  9 10 10 10 11 11 12 12 13 13 13 13 13 13  d
 d 13 13 13 13 13 12 12 12 11 11 10  9  9  8  8  8  9  9 10 11 11 12 12 12 13 13 13 13 13  d
 d 13 13 13 13 13 12 12 12 11 11 10  9  8  7  6  7  8  9 10 11 11 12 12 12 13 13 13 13 13  d
 d 13 13 13 13 13 12 12 12 11  1  3  5 10  7  6  9 11  4  2  0 11 12 12 12 13 13 13 13 13  d
 d 13 13 13 13 13 12 12 12 11 11 10  9  8  7  6  7  8  9 10 11 11 12 12 12 13 13 13 13 13  d
 d 13 13 13 13 13 12 12 12 11 11 10  9  9  8  8  8  9  9 10 11 11 12 12 12 13 13 13 13 13  d
 d 13 13 13 13 13 13 12 12 11 11 10 10 10  9  9  9 10 10 10 11 11 12 12 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 12 12 12 11 11 10 10 10 10 10 10 10 11 11 12 12 12 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 13 12 12 12 11 11 11 11 11 11 11 11 11 12 12 12 13 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 13 12 12 12 12 12 11 11 11 11 11 11 12 12 12 12 13 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 13 13 13 12 12 12 12 12 12 12 12 12 12 12 12 13 13 13 13 13 13 13 13  d
 d 13 13 13 13 13 13 13 13 13 13 12 12 12 12 12 12 12 12 12 13 13 13 13 13 13 13 13 13 13  d
 d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d
```

The dummy ring holds 96 units a bank with both plates on vss. They keep the outermost active units in the same surroundings as the inner ones, and LVS drops them as shorted devices.

## Wiring

Top plates are joined on TopMetal1 by a 2.52 um strip along every row, over the Vmim arrays, and three vertical spines over the first, middle and last columns. The pins top_p and top_n are on the middle spine in the top row. The comparator and the top-plate switches are expected to reach them from TopMetal2, because the dummy ring's TopMetal1 surrounds the array.

Bottom plates are routed on Metal4 under the array. In every column each capacitor present gets one vertical track, and each unit of that capacitor drops a Via4 from its tab onto it. No column needs more than six of its ten slots. The tracks run down past the dummy ring and end on their capacitor's Metal3 bus through a Via3. The Metal5 bottom plates lie between the tracks and the top-plate TopMetal1, so the tracks of other capacitors see the top plate only through the gaps between plates.

Each dummy's top plate is tied to the dummy ring's Metal5 frame through a TopVia1 1.2 um outside its MIM. The two frames are joined across the gap between the banks and carry vss.

| Port | Layer | Place |
|---|---|---|
| top_p, top_n | TopMetal1 | Middle spine, top row of each bank |
| bp_p0..13, bp_n0..13 | Metal3 | Middle of each capacitor's bus, below each bank |
| vss | Metal5 | Bottom of each bank's dummy frame |

## Extracted capacitance

Magic extracts capacitance only. The table gives the p bank (the n bank is identical to the last digit) from `python3 layout/parasitics.py build/layout/magic/cdac.spice`, on the netlist that `signoff extract --to build/layout/magic signoff/cdac.toml cdac` writes (extracted layout, typical, no corner). "Plate" is the model of the drawn MIM (1.5 fF/um2 and 40 aF/um of edge), "extra" is the wiring between the capacitor's own top and bottom plates, which adds to the capacitor. "Bottom wiring" is everything else on the bottom plate, of which "to ground" goes to vss and the substrate and the rest to other bottom plates. The estimate is the wire load that design/cdac.sp carried before the layout (2 fF plus 2% of the plate).

| Cap | Plate (fF) | Extra (fF) | Extra (%) | Bottom wiring (fF) | To ground (fF) | Estimate (fF) |
|---|---|---|---|---|---|---|
| c0 | 2.15 | 0.68 | 31.5 | 17.5 | 1.40 | 2.04 |
| c1 | 2.91 | 0.68 | 23.4 | 17.8 | 1.47 | 2.06 |
| c2 | 4.00 | 0.70 | 17.5 | 18.1 | 1.38 | 2.08 |
| c3 | 7.34 | 0.73 | 10.0 | 18.6 | 1.46 | 2.15 |
| c4 | 13.71 | 0.69 | 5.1 | 19.3 | 1.43 | 2.27 |
| c5 | 25.68 | 0.83 | 3.2 | 21.0 | 1.65 | 2.51 |
| c6 | 47.62 | 2.36 | 5.0 | 24.4 | 1.74 | 2.95 |
| c7 | 79.36 | 3.01 | 3.8 | 50.1 | 3.80 | 3.59 |
| c8 | 158.72 | 6.02 | 3.8 | 167.2 | 6.30 | 5.17 |
| c9 | 301.57 | 10.32 | 3.4 | 290.6 | 7.71 | 8.03 |
| c10 | 555.52 | 18.39 | 3.3 | 406.3 | 12.50 | 13.11 |
| c11 | 1031.68 | 34.44 | 3.3 | 604.4 | 23.85 | 22.63 |
| c12 | 1936.38 | 64.12 | 3.3 | 710.6 | 63.47 | 40.73 |
| c13 | 3618.82 | 120.18 | 3.3 | 434.2 | 140.69 | 74.38 |

The top plate of a bank has 58.9 fF to vss and the substrate, against the estimate of 117.9 fF (40 fF plus 1% of the 7.79 pF bank). Note that the 40 fF was meant for the run to the comparator and the switches, which is not drawn yet, so the comparison is for the array alone.

The units gain from the TopMetal1 over the edge of their own Metal5: c9 to c13 gain 3.3 to 3.4%, c7 and c8 3.8% and c6 5.0%, as the inner units sit under the spines more often. The largest ratio error this leaves among the unit capacitors is 1.7% of c6, or 0.05 LSB. The single plates gain about 0.7 fF each, which is 31% of c0 but only 0.045 LSB. The smallest redundancy margin, computed by the same script with these extra couplings, rises from 7.55% to 14.28%, because c0 and c1 grow most.

The bottom plates carry far more wiring than estimated, mostly as coupling to other bottom plates: Metal5 plates of neighbouring units, and Metal4 tracks that pass under other plates and cross the other buses. c12 has 711 fF against 41 fF estimated, of which 63 fF goes to ground. This coupling loads the drivers and is not a charge error on the top plate. dacdrv_settle, rerun on the extracted array (`signoff sim signoff/adc.toml dacdrv_settle --corner tt`), gives 7.7 ns for c13 to settle to 0.5 mV against 6.6 ns with the estimate, well inside the 156 ns low phase.

## Mismatch

Magic writes the units as `cap_cmim l=3.2u w=3.2u`, without the mm_ok=1 that design/cdac.sp sets on every unit. The units still draw mismatch, because the kit's mismatch library, which signoff loads for the sample runs, gives cap_cmim mm_ok=1 by default. `signoff sim signoff/cdac.toml array_dc --corner tt --samples 3` on the extracted array shows it in the input-referred weights.

| Run | c0 (LSB) | c13 (LSB) | array_code_error (LSB) |
|---|---|---|---|
| No mismatch | 0.17979 | 237.851 | 0.888 |
| Sample 1 | 0.17881 | 237.904 | 0.708 |
| Sample 2 | 0.17937 | 237.822 | 0.888 |
| Sample 3 | 0.18085 | 237.882 | 0.708 |

Note that c0 is 27% above its nominal 0.1414 LSB on the extracted array, from the wiring between its own plates. It is the dither of step 1, whose weight the calibration learns from the mean difference of the step-1 passes, and it moves no code with cal_en low beyond the figures above.

## Sign-off

`signoff run signoff/cdac.toml` takes about 35 s of wall time on this machine after `make layout` (16 s). It gives DRC clean in the kit's KLayout deck, LVS matched (986 devices and 31 ports), pex passed, and array_code_error met on the extracted array: 0.888 LSB at tt, ss_cold and ff_hot against the limit of 3 LSB. Magic extracted the whole array in about 3 s here, far faster than the several minutes we expected for 1,178 MIM units.

The planted fault tests/faults/c11_unit_on_c10.patch wires the first unit of c11 to the bottom plate of c10 in both banks. The same run rebuilds the GDS with it through `make layout` and LVS fails, with c10 at 368.64 um2 of MIM against 358.4 um2 in the schematic and c11 at 655.36 against 665.6.

Density rules and antennas were not run, because signoff runs them only on a finished tile. No corner applies to the drawing itself.
