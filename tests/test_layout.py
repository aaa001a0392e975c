import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "sizing"))
import array_check as ac  # noqa: E402
import cdac  # noqa: E402
import parasitics  # noqa: E402

EXTRACTED = """* cdac, extracted by Magic
.subckt cdac top_p top_n bp_p0 bp_n0 vss
X0 top_p bp_p0 cap_cmim l=3.2u w=3.2u
X1 top_n bp_n0 cap_cmim l=3.2u w=3.2u mm_ok=0
X2 vss vss cap_cmim l=3.2u w=3.2u
Cw0 bp_p0 top_p 1.5e-15
Cw1 top_p untied_substrate 40f
Cw2 vss top_p 1e-15
Cw3 bp_p0 vss 2e-15
Cw4 bp_n0 bp_p0 0.5e-15
Rsubstrate untied_substrate 0 1m
.ends cdac
"""


# placement

def test_every_unit_is_placed_once_in_common_centroid():
    grid = cdac.placement()
    counts = Counter(grid.values())
    singles = len(ac.SINGLE_PLATES)
    assert len(grid) == cdac.COLUMNS * cdac.ROWS
    assert all(counts[k] == 1 for k in range(singles))
    for n, count in enumerate(ac.UNIT_COUNTS):
        index = singles + n
        cells = [cell for cell, other in grid.items() if other == index]
        assert len(cells) == count
        paired = [(x, y) for x, y in cells if grid.get((-x, -y)) == index and (x, y) != (0, 0)]
        leftover = set(cells) - set(paired)
        assert len(leftover) == count % 2
        assert all(y == 0 for _, y in leftover)


def test_single_plates_sit_near_the_centre():
    grid = cdac.placement()
    for k in range(len(ac.SINGLE_PLATES)):
        (x, y), = [cell for cell, other in grid.items() if other == k]
        assert y == 0 and abs(x) <= 5


def test_plate_vias_follow_the_kit():
    assert cdac.via_rows(3200) == [760, 2020]
    assert cdac.via_rows(1150) == [365]
    assert cdac.via_rows(4085) == [570, 1830, 3090]


# extracted wiring

def test_wiring_known_answer():
    plates, wiring = parasitics.read(EXTRACTED)
    assert plates["top_p", "bp_p0"] == pytest.approx(15.872, abs=1e-3)
    assert wiring[frozenset(("top_p", "untied_substrate"))] == pytest.approx(40.0)


def test_summary_splits_top_and_bottom_loads():
    text = EXTRACTED.replace(".ends", "\n".join(
        f"X{k + 10} top_p bp_p{k} cap_cmim l=3.2u w=3.2u" for k in range(1, 14)) + "\n.ends")
    plates, wiring = parasitics.read(text)
    rows, top_load = parasitics.summary(plates, wiring, "p")
    assert top_load == pytest.approx(41.0)
    k, plate, coupling, load, ground = rows[0]
    assert (k, coupling, load, ground) == (0, pytest.approx(1.5), pytest.approx(2.5), pytest.approx(2.0))
    assert rows[1][2] == 0.0


def test_node_order_does_not_matter():
    swapped = EXTRACTED.replace("Cw0 bp_p0 top_p", "Cw0 top_p bp_p0").replace("Cw1 top_p untied_substrate", "Cw1 untied_substrate top_p")
    assert parasitics.read(swapped)[1] == parasitics.read(EXTRACTED)[1]


@pytest.mark.parametrize("text", ["", EXTRACTED.replace("1.5e-15", "many"), EXTRACTED.replace("Cw2", "Lw2"),
                                  EXTRACTED.replace("l=3.2u w=3.2u\n", "\n", 1)])
def test_wiring_refuses_a_garbled_netlist(text):
    with pytest.raises(ValueError):
        parasitics.read(text)


def test_missing_plate_fails():
    plates, wiring = parasitics.read(EXTRACTED)
    with pytest.raises(ValueError):
        parasitics.summary(plates, wiring, "p")
