"""The comparator noise of the model follows each record's seed."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
import simulate  # noqa: E402


@pytest.fixture(scope="module")
def codes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_seed")
    simulate.build(folder / "verilator")
    found = {"weights": list(params.nominal_weights()), "offset_lsb": 0.0, "noise_lsb": 0.4,
             "fit": [0.0, 1.0, 0.0, 0.0], "track": [0.0, 0.0, 0.0]}
    # An input 0.2 LSB off a code edge, so that most codes depend on the noise; weights held
    record = {"stimulus": "dc", "centre": 0.7, "frames": 400, "capture": "codes", "cal_en": 0}
    entry = {"name": "seeds", "params": found,
             "records": [dict(record, name=name, seed=seed) for name, seed in (("first", 11), ("again", 11), ("other", 12))]}
    outcome = simulate.run(folder / "verilator", folder / "run", {"runs": [entry]})
    return {record["name"]: record["codes"] for record in outcome[0]["records"]}


def test_one_seed_repeats_its_codes(codes):
    assert len(codes["first"]) == 400
    assert codes["first"] == codes["again"]


def test_two_seeds_differ(codes):
    assert len(set(codes["first"])) > 1
    assert sum(a != b for a, b in zip(codes["first"], codes["other"])) > 40
