# ==============================================================================
# sweep.py : ngspice runner shared by the table generators
# ==============================================================================
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Corner name, MOS section, supply and temperature
CORNERS = {
    "tt":   ("mos_tt", 1.20, 27.0),
    "slow": ("mos_ss", 1.08, -20.0),
    "fast": ("mos_ff", 1.32, 85.0),
}


class SimulationError(RuntimeError):
    pass


def model_lines(process):
    return f".lib {MODELS / 'cornerMOSlv.lib'} {process}\n"


def run_deck(text, keep=None):
    """Run one deck in batch mode and return the printed lines of its log."""
    if not SPICEINIT.is_file():
        raise SimulationError(f"kit ngspice setup not found at {SPICEINIT}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the path")
    with tempfile.TemporaryDirectory(prefix="tables_") as folder:
        folder = Path(folder)
        shutil.copy(SPICEINIT, folder / ".spiceinit")
        (folder / "deck.sp").write_text(text)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
            capture_output=True, text=True)
        log = result.stdout + result.stderr
        if keep is not None:
            Path(keep).write_text(log)
        if result.returncode != 0 or "fatal" in log.lower():
            raise SimulationError(f"ngspice failed:\n{log[-3000:]}")
        data = {}
        for path in folder.glob("*.dat"):
            data[path.stem] = read_wrdata(path)
        return log, data


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"unreadable line in {path}: {line!r}") from error
    if not rows:
        raise SimulationError(f"no data in {path}")
    table = np.array(rows)
    return table[:, 0], table[:, 1:]
