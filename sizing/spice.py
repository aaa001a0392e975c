"""Small ngspice runner for the sizing scripts, with the kit's models at one corner."""

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {
    "tt": dict(mos="tt", passive="typ", vdd=1.2, temp=25),
    "ss_cold": dict(mos="ss", passive="wcs", vdd=1.08, temp=-40),
    "ff_hot": dict(mos="ff", passive="bcs", vdd=1.32, temp=105),
}


def header(corner="tt"):
    c = CORNERS[corner]
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {models}/cornerRES.lib res_{c['passive']}",
        f".lib {models}/cornerCAP.lib cap_{c['passive']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vref=1.0",
        ".options method=gear reltol=1e-4",
    ])


def spiceinit():
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *[f"osdi {path}" for path in osdi]]) + "\n"


def run(body, corner="tt", folder=None, timeout=600):
    """Run a deck body (devices, sources, .control) and return the log text.

    Raises RuntimeError on an ngspice error, so a broken table is never written.
    """
    own = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix="sizing_"))
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "deck.sp"
    deck.write_text(f"* sizing deck\n{header(corner)}\n{body}\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    bad = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or done.returncode}")
    if own:
        log += f"\n* folder {folder}\n"
    return log


def read_table(path):
    """Columns of an ngspice wrdata file, with the repeated sweep column dropped."""
    data = np.loadtxt(path, ndmin=2)
    return data
