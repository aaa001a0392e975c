#!/usr/bin/env python3
"""Both banks of the capacitor array in common centroid, drawn from the plate sizes of the array check."""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
from array_check import SINGLE_PLATES, UNIT_COUNTS, UNIT_PLATE  # noqa: E402

# Layers from the kit's KLayout technology (sg13g2.lyp)
METAL3 = 30
VIA3 = 49
METAL4 = 50
VIA4 = 66
METAL5 = 67
MIM = 36
VMIM = 129
TOPVIA1 = 125
TOPMETAL1 = 126
DRAWING, PIN = 0, 2

# Everything below is in nm.
PITCH = 5600
COLUMNS, ROWS = 29, 17
PLATE_MARGIN = 600          # MIM.c, Metal5 around MIM
VMIM_SIZE, VMIM_SPACE, VMIM_MARGIN = 420, 840, 360
TOPMETAL_MARGIN = 420       # TV1.d
VIA_SIZE = 190
VIA4_FROM_MIM = 810         # Magic keeps Via4 this far from a MIM
TOPVIA1_FROM_MIM = 1200
TRACK_WIDTH, TRACK_PITCH, TRACK_OFFSET, TRACKS = 200, 420, 100, 10
BUS_WIDTH, BUS_PITCH = 500, 1000
BANK_GAP = 4000

UNIT = (round(UNIT_PLATE[0] * 1000), round(UNIT_PLATE[1] * 1000))
CELL = UNIT[0] + 2 * PLATE_MARGIN  # Metal5 width of a unit
CENTRE = CELL // 2
TAB_BOTTOM = PLATE_MARGIN + UNIT[1] + VIA4_FROM_MIM - 50
TAB_TOP = TAB_BOTTOM + VIA_SIZE + 100


def snap(value):
    return value // 5 * 5


def box(layer, x0, y0, x1, y1, datatype=DRAWING):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype)


def via_rows(length):
    """Vmim positions along one side, as the kit's cap_cmim draws them."""
    count = (length - 2 * VMIM_MARGIN + VMIM_SPACE) // (VMIM_SIZE + VMIM_SPACE)
    span = count * VMIM_SIZE + (count - 1) * VMIM_SPACE
    start = snap((length - span) // 2)
    return [start + n * (VMIM_SIZE + VMIM_SPACE) for n in range(count)]


def plate_cell(width, length):
    """One cap_cmim in a cell frame whose origin is a unit's Metal5 corner, centred on the unit's MIM."""
    cell = gdstk.Cell(f"cmim_{width}x{length}")
    x0, y0 = snap(CENTRE - width // 2), snap(CENTRE - length // 2)
    cell.add(box(MIM, x0, y0, x0 + width, y0 + length))
    xs, ys = via_rows(width), via_rows(length)
    for x in xs:
        for y in ys:
            cell.add(box(VMIM, x0 + x, y0 + y, x0 + x + VMIM_SIZE, y0 + y + VMIM_SIZE))
    cell.add(box(TOPMETAL1, x0 + xs[0] - TOPMETAL_MARGIN, y0 + ys[0] - TOPMETAL_MARGIN,
                 x0 + xs[-1] + VMIM_SIZE + TOPMETAL_MARGIN, y0 + ys[-1] + VMIM_SIZE + TOPMETAL_MARGIN))

    # bottom plate and its Via4 tab
    top = max(TAB_TOP, y0 + length + VIA4_FROM_MIM + VIA_SIZE + 50)
    cell.add(box(METAL5, x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x0 + width + PLATE_MARGIN, top))
    cell.add(box(METAL5, 0, top - (TAB_TOP - TAB_BOTTOM), CELL, top))
    return cell, top - 50 - VIA_SIZE


def placement():
    """Capacitor index of every cell of the bank's grid, keyed by (column, row) offsets from the centre."""
    singles = len(SINGLE_PLATES)
    odd = [singles + n for n, count in enumerate(UNIT_COUNTS) if count % 2]

    # Leftover units first, then single plates from the largest: a plate's gradient error
    # scales with its capacitance times its distance from the centre.
    centre_row = odd + list(range(singles - 1, -1, -1))
    grid = {}
    for n, index in enumerate(centre_row):
        grid[((n + 1) // 2) * (1 if n % 2 == 0 else -1), 0] = index

    half_columns, half_rows = COLUMNS // 2, ROWS // 2
    pairs = [(x, y) for x in range(-half_columns, half_columns + 1) for y in range(0, half_rows + 1)
             if y > 0 or (x > 0 and (x, 0) not in grid)]
    pairs.sort(key=lambda cell: (cell[0] ** 2 + cell[1] ** 2, cell[1], cell[0]))
    needed = sum(count // 2 for count in UNIT_COUNTS)
    if len(pairs) != needed or COLUMNS % 2 == 0 or ROWS % 2 == 0:
        raise ValueError(f"a {COLUMNS} x {ROWS} grid holds {len(pairs)} unit pairs, the array needs {needed}")
    pairs = iter(pairs)
    for n, count in enumerate(UNIT_COUNTS):
        for _ in range(count // 2):
            x, y = next(pairs)
            grid[x, y] = grid[-x, -y] = singles + n
    return grid


def bank(side, grid, plates):
    """Shapes of one bank with its lower left unit at the origin, and its labels."""
    shapes, labels = [], []
    half_columns, half_rows = COLUMNS // 2, ROWS // 2
    wiring = {(x + half_columns, y + half_rows): index for (x, y), index in grid.items()}

    # plates of the array and the dummy ring
    references = []
    for (column, row), index in wiring.items():
        references.append(gdstk.Reference(plates[index][0], (column * PITCH / 1000, row * PITCH / 1000)))
    ring = [(column, row) for column in range(-1, COLUMNS + 1) for row in range(-1, ROWS + 1)
            if column in (-1, COLUMNS) or row in (-1, ROWS)]
    for column, row in ring:
        references.append(gdstk.Reference(plates["dummy"][0], (column * PITCH / 1000, row * PITCH / 1000)))

    # dummy ring on vss: one Metal5 frame, each top plate tied down through TopVia1 outside its MIM
    inner = (-PITCH + CELL, -PITCH + TAB_TOP, COLUMNS * PITCH, ROWS * PITCH)
    outer = (-PITCH - 2 * PLATE_MARGIN, -PITCH - 2 * PLATE_MARGIN, (COLUMNS + 1) * PITCH, (ROWS + 1) * PITCH)
    shapes += gdstk.boolean(box(METAL5, *outer), box(METAL5, *inner), "not", layer=METAL5)
    unit_low, unit_high = PLATE_MARGIN, PLATE_MARGIN + UNIT[0]
    land_low = unit_low - TOPVIA1_FROM_MIM - 420
    land_high = unit_high + TOPVIA1_FROM_MIM
    island_low, island_high = unit_low + via_rows(UNIT[0])[0] - TOPMETAL_MARGIN, CELL - unit_low - via_rows(UNIT[0])[0] + TOPMETAL_MARGIN
    middle = CENTRE - 210
    for column, row in ring:
        x, y = column * PITCH, row * PITCH
        if row in (-1, ROWS):
            via_y = y + (land_low if row == -1 else land_high)
            via = (x + middle, via_y)
            island = (x + island_low, min(y + island_low, via_y - 420), x + island_high, max(y + island_high, via_y + 840))
        else:
            via_x = x + (land_low if column == -1 else land_high)
            via = (via_x, y + middle)
            island = (min(x + island_low, via_x - 420), y + island_low, max(x + island_high, via_x + 840), y + island_high)
        shapes.append(box(TOPVIA1, via[0], via[1], via[0] + 420, via[1] + 420))
        shapes.append(box(TOPMETAL1, *island))

    # top plates: a TopMetal1 strip along every row, joined by three spines
    strip_low, strip_high = island_low, island_high
    for row in range(ROWS):
        shapes.append(box(TOPMETAL1, strip_low, row * PITCH + strip_low,
                          (COLUMNS - 1) * PITCH + strip_high, row * PITCH + strip_high))
    for column in (0, COLUMNS // 2, COLUMNS - 1):
        shapes.append(box(TOPMETAL1, column * PITCH + strip_low, strip_low,
                          column * PITCH + strip_high, (ROWS - 1) * PITCH + strip_high))

    # bottom plates: one Metal4 track per capacitor and column, down to its Metal3 bus
    bus_top = -PITCH - 2 * PLATE_MARGIN - 1000
    bus_y = {index: bus_top - index * BUS_PITCH for index in range(len(plates) - 1)}
    bus_span = {}
    for column in range(COLUMNS):
        present = sorted({index for (x, _), index in wiring.items() if x == column})
        if len(present) > TRACKS:
            raise ValueError(f"column {column} needs {len(present)} tracks, there are {TRACKS}")
        for slot, index in enumerate(present):
            left = column * PITCH + TRACK_OFFSET + slot * TRACK_PITCH
            rows = [row for (x, row), other in wiring.items() if x == column and other == index]
            for row in rows:
                via_y = row * PITCH + plates[index][1]
                shapes.append(box(VIA4, left + 5, via_y, left + 5 + VIA_SIZE, via_y + VIA_SIZE))
            top = max(rows) * PITCH + plates[index][1] + VIA_SIZE + 50
            bottom = bus_y[index] - BUS_WIDTH
            shapes.append(box(METAL4, left, bottom, left + TRACK_WIDTH, top))
            via_y = bottom + (BUS_WIDTH - VIA_SIZE) // 2
            shapes.append(box(VIA3, left + 5, via_y, left + 5 + VIA_SIZE, via_y + VIA_SIZE))
            low, high = bus_span.get(index, (left, left))
            bus_span[index] = (min(low, left), max(high, left + TRACK_WIDTH))

    # pins: buses in the middle of their span, top plate on the centre spine, vss on the frame
    for index, (low, high) in bus_span.items():
        shapes.append(box(METAL3, low - 100, bus_y[index] - BUS_WIDTH, high + 100, bus_y[index]))
        middle_x = snap((low + high) // 2)
        shapes.append(box(METAL3, middle_x - 200, bus_y[index] - BUS_WIDTH, middle_x + 200, bus_y[index], PIN))
        labels.append((f"bp_{side}{index}", METAL3, middle_x, bus_y[index] - BUS_WIDTH // 2))
    spine = COLUMNS // 2 * PITCH
    top_y = (ROWS - 1) * PITCH
    shapes.append(box(TOPMETAL1, spine + strip_low, top_y + strip_low, spine + strip_high, top_y + strip_high, PIN))
    labels.append((f"top_{side}", TOPMETAL1, spine + CENTRE, top_y + CENTRE))
    frame_y = (outer[1] + inner[1]) // 2
    shapes.append(box(METAL5, spine + CENTRE - 500, frame_y - 500, spine + CENTRE + 500, frame_y + 500, PIN))
    labels.append(("vss", METAL5, spine + CENTRE, frame_y))
    return references, shapes, labels, outer


def draw():
    library = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
    sizes = [(round(w * 1000), round(l * 1000)) for w, l in SINGLE_PLATES] + [UNIT] * len(UNIT_COUNTS)
    cells, plates = {}, {}
    for index, size in enumerate(sizes):
        if size not in cells:
            cells[size] = plate_cell(*size)
        plates[index] = cells[size]
    plates["dummy"] = cells[UNIT]
    library.add(*(cell for cell, _ in cells.values()))

    top = gdstk.Cell("cdac")
    library.add(top)
    grid = placement()
    references, shapes, labels, outer = bank("p", grid, plates)
    axis = outer[2] + BANK_GAP // 2

    # the n bank mirrors the p bank about the axis between them
    mirrored = gdstk.Cell("bank_n")
    references_n, shapes_n, labels_n, _ = bank("n", grid, plates)
    for reference in references + shapes:
        top.add(reference)
    for reference in references_n + shapes_n:
        mirrored.add(reference)
    library.add(mirrored)
    top.add(gdstk.Reference(mirrored, (2 * axis / 1000, 0), x_reflection=True, rotation=3.141592653589793))

    # one vss: the two dummy frames are joined across the axis
    top.add(box(METAL5, outer[2], outer[1], 2 * axis - outer[2], (outer[1] + outer[3]) // 2))
    for name, layer, x, y in labels:
        top.add(gdstk.Label(name, (x / 1000, y / 1000), layer=layer, texttype=PIN))
    for name, layer, x, y in labels_n:
        top.add(gdstk.Label(name, ((2 * axis - x) / 1000, y / 1000), layer=layer, texttype=PIN))
    return library, top


def placement_map(grid):
    """The p bank's grid as text, top row first: capacitor index, or d for a dummy."""
    half_columns, half_rows = COLUMNS // 2, ROWS // 2
    lines = []
    for y in range(half_rows + 1, -half_rows - 2, -1):
        cells = [grid.get((x, y), "d") for x in range(-half_columns - 1, half_columns + 2)]
        lines.append(" ".join(f"{cell:>2}" for cell in cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--map", action="store_true", help="print the placement of the p bank")
    args = parser.parse_args(argv)
    if args.map:
        print(placement_map(placement()))
    library, top = draw()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cdac: {x1 - x0:.1f} x {y1 - y0:.1f} um, {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
