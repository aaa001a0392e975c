import numpy as np
import pytest

from measure import decision

VDD = 1.2


def ramp(time, start, level_from, level_to, rise=1e-9):
    fraction = np.clip((time - start) / rise, 0, 1)
    return level_from + (level_to - level_from) * fraction


def waves(delays, signs, period=312.5e-9, high=156e-9, first=100e-9):
    """Clock strobes at first + k period, outp settling to each sign after its delay."""
    time = np.arange(0, first + len(signs) * period, 0.05e-9)
    clk = np.zeros_like(time)
    vin = np.zeros_like(time)
    outp = np.zeros_like(time)
    state = 0.0
    for index, (delay, sign) in enumerate(zip(delays, signs)):
        start = first + index * period
        # the strobe's 50% point is half a rise after start
        clk = clk + ramp(time, start, 0, VDD) - ramp(time, start + high, 0, VDD)
        vin = np.where(time >= start - 100e-9, sign * 1e-3, vin)
        target = VDD if sign > 0 else 0.0
        strobe = start + 0.5e-9
        outp = np.where(time >= strobe + delay - 0.5e-9, ramp(time, strobe + delay - 0.5e-9, state, target), outp)
        state = target
    return {"time": time, "v(clk)": clk, "v(outp)": outp, "v(outn)": VDD - outp, "vin": vin}


def test_known_delays():
    results = decision.decisions(waves([2e-9, 3e-9, 5e-9], [-1, 1, -1]), VDD)
    assert [sign for sign, _ in results] == [1, -1]
    assert results[0][1] == pytest.approx(3e-9, abs=0.05e-9)
    assert results[1][1] == pytest.approx(5e-9, abs=0.05e-9)


@pytest.mark.parametrize("delays, worst", [([1e-9, 2e-9, 4e-9], 4e-9), ([1e-9, 4e-9, 2e-9], 4e-9)])
def test_worst_of_both_orders(delays, worst):
    results = decision.decisions(waves(delays, [-1, 1, -1]), VDD)
    assert decision.worst_decision(results) == pytest.approx(worst, abs=0.05e-9)


def test_polarity_order_swapped():
    results = decision.decisions(waves([2e-9, 3e-9, 1.5e-9], [1, -1, 1]), VDD)
    assert [sign for sign, _ in results] == [1, -1, 1]
    assert [seconds for _, seconds in results] == pytest.approx([2e-9, 3e-9, 1.5e-9], abs=0.05e-9)
    assert decision.worst_decision(results) == pytest.approx(3e-9, abs=0.05e-9)


def test_wrong_decision_fails():
    data = waves([2e-9, 3e-9, 5e-9], [-1, 1, -1])
    data["vin"] = -data["vin"]
    with pytest.raises(ValueError, match="wrong decision"):
        decision.decisions(data, VDD)


def test_stuck_output_fails():
    data = waves([2e-9, 3e-9, 5e-9], [-1, 1, -1])
    data["v(outp)"] = np.zeros_like(data["time"])
    data["v(outn)"] = np.full_like(data["time"], VDD)
    with pytest.raises(ValueError, match="wrong decision"):
        decision.decisions(data, VDD)


def test_one_polarity_is_not_enough():
    with pytest.raises(ValueError, match="both polarities"):
        decision.worst_decision([(1, 1e-9), (1, 2e-9)])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        decision.read_waveforms(tmp_path / "comp.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "comp.txt"
    path.write_text("time v(clk) v(outp) v(outn) vin\n0 0 0 1.2 -0.001\n1e-9 0 0 oops -0.001\n")
    with pytest.raises(ValueError):
        decision.read_waveforms(path)


def test_missing_column(tmp_path):
    path = tmp_path / "comp.txt"
    path.write_text("time v(clk) v(outp) vin\n0 0 0 -0.001\n1e-9 0 0 -0.001\n")
    with pytest.raises(ValueError, match="no column"):
        decision.read_waveforms(path)


def test_reads_bench_format():
    data = decision.read_waveforms("tests/cases/comp_short.txt")
    assert data["time"][0] == 0
    assert len(data["vin"]) == 4
