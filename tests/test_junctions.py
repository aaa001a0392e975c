"""The kit's MOSFET subcircuits fill in junction areas when a netlist leaves them at 0."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import spice  # noqa: E402

Z1, Z2 = 0.34e-6, 0.38e-6


def junctions():
    log = spice.run("""
vd d 0 0.6
vg g 0 0.6
xone d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xtwo d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xp d g 0 0 sg13_lv_pmos w=2u l=0.13u ng=1
.control
op
print @n.xone.nsg13_lv_nmos[as] @n.xone.nsg13_lv_nmos[ad]
print @n.xtwo.nsg13_lv_nmos[as] @n.xtwo.nsg13_lv_nmos[ad]
print @n.xp.nsg13_lv_pmos[as] @n.xp.nsg13_lv_pmos[ad]
.endc
""")
    found = {(name, part): float(value) for name, part, value in re.findall(r"@n\.x(\w+)\.\w+\[(as|ad)\] = (\S+)", log)}
    if len(found) != 6:
        raise ValueError(f"expected six junction areas in the log, found {found}")
    return found


def test_areas_follow_the_fingers():
    found = junctions()
    # one finger: both junctions are end diffusions of z1
    assert found["one", "as"] == pytest.approx(1e-6 * Z1)
    assert found["one", "ad"] == pytest.approx(1e-6 * Z1)
    # two fingers of 2 um share the drain: source ends of z1 each, one inner drain of z2
    assert found["two", "as"] == pytest.approx(2e-6 * 2 * Z1)
    assert found["two", "ad"] == pytest.approx(2e-6 * Z2)
    assert found["p", "as"] > 0 and found["p", "ad"] > 0
