"""The sampler_frames generator: netlist flattening, controller timing and the ngspice lines that pick the worst."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sampler_frames as frames  # noqa: E402

NETLIST = """
.subckt inner a b vss
xm1 a b mid vss sg13_lv_nmos w=1u l=0.13u
xm2 mid
+ b vss vss sg13_lv_nmos w=1u l=0.13u
xc a mid cap_cmim w=2u l=2u
.ends inner
.subckt outer p q vdd vss
* comment
xi p q vss inner
xmp q p vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends outer
"""



def run_watch_deck(folder, title, sources, devices):
    """Runs the watch and worst-pair lines on source-driven devices and returns ngspice's output."""
    lines = [f"{title} test"]
    lines += [f"v{node} {node} 0 {wave}" for node, wave in sources.items()]
    lines += frames.watch_lines(devices)
    lines += [".control", "tran 1n 1u"]
    lines += frames.worst_lines(devices, "from=10n to=1u")
    lines += [".endc", ".end"]
    deck = folder / f"{title.replace(' ', '_')}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout

def test_flatten_maps_ports_and_names_inner_nodes():
    devices = frames.flatten(frames.read_subcircuits(NETLIST), "outer", ["n1", "n2", "vdd_s", "0"], "xdut")
    assert devices == [
        ("xdut.xi.xm1", "sg13_lv_nmos", ["n1", "n2", "xdut.xi.mid", "0"]),
        ("xdut.xi.xm2", "sg13_lv_nmos", ["xdut.xi.mid", "n2", "0", "0"]),
        ("xdut.xmp", "sg13_lv_pmos", ["n2", "n1", "vdd_s", "vdd_s"]),
    ]


def test_flatten_refuses_a_wrong_instance():
    subcircuits = frames.read_subcircuits(NETLIST)
    with pytest.raises(ValueError):
        frames.flatten(subcircuits, "outer", ["n1", "n2", "0"], "xdut")
    with pytest.raises(ValueError):
        frames.flatten(subcircuits, "missing", [], "xdut")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        frames.read_subcircuits(NETLIST.replace(".ends outer", ""))


def test_sampler_netlist_gives_every_device():
    devices = frames.flatten(frames.read_subcircuits(frames.DESIGN.read_text()), "sampler", frames.SAMPLER_PORTS, "xsamp")
    names = [name for name, _, _ in devices]
    assert "xsamp.xside_p.xs13" in names and "xsamp.xside_n.xs0" in names
    assert sum(frames.group(name) == "switch" for name in names) == 28
    assert sum(frames.group(name) == "top_switch" for name in names) == 3
    assert sum(frames.group(name) == "top_off" for name in names) == 5
    assert sum(frames.group(name) == "vcm_switch" for name in names) == 2
    switch = devices[names.index("xsamp.xside_n.xs13")]
    assert switch[2] == ["bp_n13", "xsamp.gate_n", "vinn", "0"]
    short = devices[names.index("xsamp.xtop_short")]
    assert short[1] == "sg13_hv_nmos" and short[2] == ["top_p", "xsamp.top_gate", "top_n", "0"]


def test_thick_oxide_devices_are_watched():
    netlist = ".subckt pair a b g vss\nxh a g b vss sg13_hv_nmos w=1u l=0.45u\nxr a b vss rhigh w=0.5u l=10u\n.ends pair\n"
    devices = frames.flatten(frames.read_subcircuits(netlist), "pair", ["n1", "n2", "n3", "0"], "xdut")
    assert devices == [("xdut.xh", "sg13_hv_nmos", ["n1", "n3", "n2", "0"])]


@pytest.mark.parametrize("name, family", [
    ("xsamp.xtop_short", "top_switch"), ("xsamp.xtop_p", "top_switch"), ("xsamp.xtop_follow_n", "top_off"),
    ("xsamp.xtop_iso", "top_off"), ("xsamp.xtop_off_hv", "top_off"), ("xsamp.xcm_on_p", "vcm_switch"),
    ("xsamp.xboot_top.xmtop", "top_boot"), ("xsamp.xside_p.xs3", "switch"), ("xsamp.xt_n", "buffer"),
])
def test_families(name, family):
    assert frames.group(name) == family


def levels_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def test_controls_follow_the_controller():
    samp, top, enable, strobe, dac = frames.controls()
    high = "{vdd}"
    # frame 1 is +1 V: every searched bit ends high, the dither c0 low in pass B
    end_b = frames.edge(1, 31.5) - 1
    assert [levels_at(dac[k], end_b) for k in range(1, 14)] == [high] * 13
    assert levels_at(dac[0], end_b) == "0"
    assert levels_at(dac[0], frames.edge(1, 10)) == high
    # frame 0 is -1 V: only the last trial is high, and everything drops with en at the falling edge of 31
    assert [levels_at(dac[k], frames.edge(0, 31)) for k in range(2, 14)] == ["0"] * 12
    assert levels_at(dac[1], frames.edge(0, 31)) == high
    after = frames.edge(0, 31.5) + 2
    assert all(levels_at(dac[k], after) == "0" for k in range(14))
    assert levels_at(enable, after) == "0" and levels_at(samp, after) == high
    # samp_top falls half a clock before samp, 26 strobes a converted frame
    assert levels_at(top, frames.edge(1, 5) + 2) == "0" and levels_at(samp, frames.edge(1, 5) + 2) == high
    assert sum(level == high for _, level in strobe) == 26 * (len(frames.FRAMES) - 1)


def test_committed_deck_is_fresh():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sampler_frames.py"), "--check"], capture_output=True)
    assert done.returncode == 0, done.stderr.decode()


# The picking lines run in ngspice on two made-up devices whose nodes are sources.

def run_picker(tmp_path, order):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    devices = [
        ("xsamp.xa", "sg13_lv_nmos", ["da", "ga", "sa", "ba"]),
        ("xsamp.xtop_b", "sg13_lv_nmos", ["db", "gb", "sb", "0"]),
    ]
    sources = {
        # xa: gate 1.5 V over its source at 300 ns, 2.0 V over its bulk
        "da": "pwl(0 0 1u 0)", "ga": "pwl(0 0 200n 0 300n 1.5 400n 0)", "sa": "pwl(0 0 1u 0)", "ba": "dc -0.5",
        # xtop_b: drain 1.2 V over its source at 700 ns, gate to bulk 1.8 V at 600 ns
        "db": "pwl(0 0 600n 0 700n 1.2 800n 0)", "gb": "pwl(0 0 500n 0 600n 1.8 650n 0)", "sb": "pwl(0 0 1u 0)",
    }
    return run_watch_deck(tmp_path, "picker", sources, [devices[k] for k in order])


def figure(text, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    assert found, f"{name} missing"
    return float(found.group(1))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pair_and_bulk_in_both_orders(tmp_path, order):
    text = run_picker(tmp_path, order)
    assert figure(text, "max_terminal_v") == pytest.approx(1.8, abs=0.02)
    assert figure(text, "max_terminal_us") == pytest.approx(0.6, abs=0.005)
    assert "worst pair in xsamp.xtop_b" in text
    assert figure(text, "max_bulk_v") == pytest.approx(2.0, abs=0.02)
    assert figure(text, "max_bulk_us") == pytest.approx(0.3, abs=0.005)
    assert "worst gate to bulk in xsamp.xa" in text
    assert figure(text, "max_top_switch_v") == pytest.approx(1.8, abs=0.02)
    assert figure(text, "max_buffer_v") == pytest.approx(1.5, abs=0.02)



def run_common_mode(tmp_path, levels):
    """Common-mode lines on two made-up sampling instants, with the top plates' common mode stepping at 1 us."""
    lines = ["common mode test", "vdd vdd_s 0 1.2", "vref vref_src_s 0 1.0", "vcm xsamp.vcm 0 0.5",
             "vbuf xsamp.samp_buf 0 pwl(0 1.2 500n 1.2 501n 0 800n 0 801n 1.2 1500n 1.2 1501n 0)",
             f"vcmt top_cm 0 pwl(0 {levels[0]} 1000n {levels[0]} 1001n {levels[1]})", ".control", "tran 1n 2u"]
    lines += frames.common_mode_lines([400, 1400])
    lines += ["print top_cm_error_mv top_cm_f0 top_cm_f1", ".endc", ".end"]
    deck = tmp_path / "cm.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.mark.parametrize("levels", [(0.47, 0.56), (0.56, 0.47)])
def test_common_mode_error_is_the_worst_frame(tmp_path, levels):
    text = run_common_mode(tmp_path, levels)
    assert figure(text, "top_cm_f0") == pytest.approx(levels[0], abs=1e-3)
    assert figure(text, "top_cm_f1") == pytest.approx(levels[1], abs=1e-3)
    assert figure(text, "top_cm_error_mv") == pytest.approx(60, abs=1)
    assert figure(text, "bottom_open_ns") == pytest.approx(100.5, abs=1)


def test_frames_step_each_side_both_ways_at_full_scale():
    sides = [[common + sign * difference / 2 for difference, common in frames.FRAMES] for sign in (1, -1)]
    steps = [[after - before for before, after in zip(levels, levels[1:])] for levels in sides]
    for side in steps:
        assert max(side) > 0.85 and min(side) < -0.85
    every = [step for side in steps for step in side]
    assert max(every) == pytest.approx(1.1) and min(every) == pytest.approx(-1.1)
    assert min(min(levels) for levels in sides) == pytest.approx(-0.05)
    assert frames.stop_time() < 23e3


def test_input_node_of_the_bootstrap_devices():
    devices = frames.flatten(frames.read_subcircuits(frames.DESIGN.read_text()), "sampler", frames.SAMPLER_PORTS, "xsamp")
    assert frames.input_node(devices, "xsamp.xside_n.xboot.xmpg_off") == "vinn"
    assert frames.input_node(devices, "xsamp.xside_p.xboot.xmg_pull") == "vinp"
    assert frames.input_node(devices, "xsamp.xboot_top.xmbottom_start") == "xsamp.vcm"
    assert frames.input_node(devices, "xsamp.xside_n.xs1") is None
    assert sum(frames.input_node(devices, name) is not None for name, _, _ in devices) == 12


def test_input_node_without_its_bootstrap_fails():
    devices = [("xsamp.xb.xmpg_off", "sg13_lv_pmos", ["pg", "gl", "vd", "vd"])]
    with pytest.raises(ValueError):
        frames.input_node(devices, "xsamp.xb.xmpg_off")


def run_input_picker(tmp_path, order):
    """Picking lines on a plain device and two devices between a logic gate at 1.2 V and an input that dips to -0.1 V."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    devices = [
        ("xsamp.xplain", "sg13_lv_nmos", ["dp", "0", "0", "0"]),
        ("xsamp.xside_n.xboot.xmbottom_start", "sg13_lv_nmos", ["vi", "gl", "vi", "0"]),
        ("xsamp.xside_n.xboot.xmpg_off", "sg13_lv_pmos", ["vi", "gl", "gl", "gl"]),
    ]
    sources = {"dp": "pwl(0 0 600n 0 700n 1.25 800n 0)", "gl": "dc 1.2", "vi": "pwl(0 0.2 200n 0.2 300n -0.1 400n 0.2)"}
    return run_watch_deck(tmp_path, "input picker", sources, [devices[k] for k in order])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_input_below_vss_is_printed_apart(tmp_path, order):
    text = run_input_picker(tmp_path, order)
    # the plain device's 1.25 V stays the worst, since the input's own 0.1 V below vss is left out of the others
    assert figure(text, "max_terminal_v") == pytest.approx(1.25, abs=0.01)
    assert "worst pair in xsamp.xplain" in text
    assert figure(text, "max_input_logic_v") == pytest.approx(1.3, abs=0.01)
    assert figure(text, "max_input_logic_us") == pytest.approx(0.3, abs=0.005)
    assert figure(text, "max_boot_v") == pytest.approx(1.2, abs=0.01)


def test_thick_oxide_keeps_out_of_the_thin_oxide_worst():
    devices = [("x.thin", "sg13_lv_nmos", ["d1", "g1", "s1", "0"]), ("x.thick", "sg13_hv_nmos", ["d2", "g2", "s2", "0"])]
    lines = frames.worst_lines(devices, "from=0 to=1u")
    assert "if ps0 > max_terminal_v" in lines
    assert "if ps1 > max_terminal_v" not in lines
    assert "if ps1 > max_thick_oxide_v" in lines
