#!/usr/bin/env python3
"""Top-plate and bottom-plate wiring of the extracted array against the schematic's old estimates."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import array_check as ac  # noqa: E402

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
SIZES = len(ac.SINGLE_PLATES) + len(ac.UNIT_COUNTS)
GROUND = {"vss", "untied_substrate", "0"}


def value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnuma]?)\w*", word.lower())
    if not match:
        raise ValueError(f"not a value: {word}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(text):
    """Plate capacitance (model, fF) on each (top, bottom) pair, and wiring capacitance (fF) between node pairs."""
    plates, wiring = defaultdict(float), defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        try:
            if words[0][0] in "cC":
                wiring[frozenset(words[1:3])] += value(words[3]) * 1e15
            elif words[0][0] in "xX" and words[3].lower() == "cap_cmim":
                size = dict(word.lower().split("=") for word in words[4:] if "=" in word)
                plates[words[1], words[2]] += ac.plate_ff(value(size["w"]) * 1e6, value(size["l"]) * 1e6)
            elif words[0][0] not in "rR":
                raise ValueError("unknown element")
        except (IndexError, KeyError, ValueError) as error:
            raise ValueError(f"line {number}: {line.strip()!r}: {error}") from None
    if not plates:
        raise ValueError("no cap_cmim in the netlist")
    return plates, wiring


def summary(plates, wiring, side):
    """Per bank: plate model, extra top-to-bottom coupling, bottom wiring and its part to ground of c0 to c13, and the top plate's load to ground."""
    top = f"top_{side}"
    rows = []
    for k in range(SIZES):
        bottom = f"bp_{side}{k}"
        if (top, bottom) not in plates:
            raise ValueError(f"no plate between {top} and {bottom}")
        coupling = wiring.get(frozenset((top, bottom)), 0.0)
        load = sum(c for pair, c in wiring.items() if bottom in pair and top not in pair)
        ground = sum(c for pair, c in wiring.items() if bottom in pair and pair & GROUND)
        rows.append((k, plates[top, bottom], coupling, load, ground))
    top_load = sum(c for pair, c in wiring.items() if top in pair and pair & GROUND)
    return rows, top_load


def report(text):
    plates, wiring = read(text)
    caps = ac.capacitances()
    top_estimate, bottom_estimate = ac.wire_estimates(caps)
    lines = []
    for side in "pn":
        rows, top_load = summary(plates, wiring, side)
        lines.append(f"bank {side}: top plate to vss and substrate {top_load:.1f} fF, estimate {top_estimate:.1f} fF")
        lines.append("cap   plate (fF)  extra top (fF)  extra (%)  bottom wiring (fF)  to ground (fF)  estimate (fF)")
        for k, plate, coupling, load, ground in rows:
            lines.append(f"c{k:<3} {plate:10.2f} {coupling:15.3f} {100 * coupling / plate:10.2f} "
                         f"{load:19.2f} {ground:15.2f} {bottom_estimate[k]:14.2f}")
        effective = [row[1] + row[2] for row in rows]
        worst = min(min(ac.margins(ac.np.array(effective), dither).values()) for dither in (0, 1))
        lines.append(f"bank {side}: smallest redundancy margin with the extra coupling {100 * worst:.2f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, nargs="?", default=Path("build/extracted/cdac.spice"))
    args = parser.parse_args(argv)
    print(report(args.extracted.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
