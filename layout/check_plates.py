# Compares every drawn plate with the kit's own cap_cmim of the same size.
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/check_plates.py -rd gds=FILE
import re
import sys

import pya

MIM, VMIM, METAL5, TOPMETAL1 = (36, 0), (129, 0), (67, 0), (126, 0)


def region(layout, cell, layer):
    """Merged shapes of one flat cell on one layer."""
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.shapes(index)).merged()


def main():
    library = pya.Library.library_by_name("SG13_dev")
    if library is None or library.layout().pcell_declaration("cmim") is None:
        print("check_plates: the kit's SG13_dev library with cmim is not loaded (KLAYOUT_PATH)")
        return 1
    declaration = library.layout().pcell_declaration("cmim")
    drawn = pya.Layout()
    drawn.read(gds)
    plates = [cell for cell in drawn.each_cell() if re.fullmatch(r"cmim_\d+x\d+", cell.name)]
    if not plates:
        print(f"check_plates: no plate cells in {gds}")
        return 1

    failures = 0
    for cell in plates:
        width, length = (int(n) for n in cell.name[5:].split("x"))
        mim = region(drawn, cell, MIM)
        if mim.count() != 1:
            print(f"{cell.name}: {mim.count()} MIM shapes")
            failures += 1
            continue

        # the kit's PCell, one at a time, moved onto the drawn MIM
        parameters = {p.name: p.default for p in declaration.get_parameters()}
        parameters.update({"model": "cap_cmim", "w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u"})
        kit = pya.Layout()
        kit.dbu = drawn.dbu
        kit_cell = kit.cell(kit.add_pcell_variant(library, declaration.id(), parameters))
        kit_mim = region(kit, kit_cell, MIM)
        shift = pya.Trans(mim.bbox().p1 - kit_mim.bbox().p1)

        checks = [
            ("MIM", mim ^ kit_mim.transformed(shift)),
            ("Vmim", region(drawn, cell, VMIM) ^ region(kit, kit_cell, VMIM).transformed(shift)),
            ("TopMetal1", region(drawn, cell, TOPMETAL1) ^ region(kit, kit_cell, TOPMETAL1).transformed(shift)),
            ("Metal5", region(kit, kit_cell, METAL5).transformed(shift) - region(drawn, cell, METAL5)),
        ]
        bad = [name for name, difference in checks if not difference.is_empty()]
        size = f"{mim.bbox().width() * drawn.dbu:g} x {mim.bbox().height() * drawn.dbu:g} um"
        print(f"{cell.name}: MIM {size}, {'differs from the kit in ' + ', '.join(bad) if bad else 'same as the kit'}")
        failures += bool(bad)
    return 1 if failures else 0


status = main()
if status:
    raise SystemExit(status)
