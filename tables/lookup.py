# ==============================================================================
# lookup.py : gm/ID and delay table lookup for sizing
# ==============================================================================
import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
GMID_TABLE = HERE / "gmid.csv"
DELAY_TABLE = HERE / "delay.csv"

# Named corners map to a process section and temperature
NAMED = {"tt": ("tt", 27.0), "slow": ("ss", -20.0), "fast": ("ff", 85.0)}

FIELDS = ["vgs", "id_w", "gm_id", "gm_gds", "ft_hz", "vdsat", "vth", "cgg_w"]


class TableError(LookupError):
    pass


def _rows(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} not found; run its generator first")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    rows = list(reader)
    if not rows:
        raise TableError(f"table {path} is empty")
    return rows


@lru_cache(maxsize=None)
def _gmid(path):
    curves = {}
    for row in _rows(path):
        try:
            key = (row["device"], row["corner"], float(row["temp_c"]),
                   float(row["l_um"]), float(row["vds"]))
            values = [float(row[field]) for field in FIELDS]
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"garbled row in {path}: {row}") from error
        curves.setdefault(key, []).append(values)
    return {key: np.array(values) for key, values in curves.items()}


def _resolve(corner, temp):
    if corner in NAMED and corner not in ("tt",):
        process, default = NAMED[corner]
    else:
        process, default = corner, 27.0
    return process, float(default if temp is None else temp)


def curve(device, length, corner="tt", temp=None, vds=0.6, path=GMID_TABLE):
    """Return the sweep at one point as a dict of arrays over |VGS|."""
    process, temp = _resolve(corner, temp)
    curves = _gmid(str(path))
    key = (device, process, temp, float(length), float(vds))
    if key not in curves:
        raise TableError(f"no sweep for {device} L={length} {process} {temp} C VDS={vds}")
    table = curves[key]
    return {field: table[:, index] for index, field in enumerate(FIELDS)}


def at_gmid(device, length, gm_id, corner="tt", temp=None, vds=0.6, path=GMID_TABLE):
    """Interpolate every column at a gm/ID on the strong-inversion side of the peak."""
    data = curve(device, length, corner, temp, vds, path)
    peak = int(np.argmax(data["gm_id"]))
    branch = slice(peak, None)
    target = data["gm_id"][branch][::-1]
    if not target[0] <= gm_id <= target[-1]:
        raise TableError(f"gm/ID {gm_id} outside {target[0]:.2f} to {target[-1]:.2f} "
                         f"for {device} L={length} {corner}")
    return {field: float(np.interp(gm_id, target, data[field][branch][::-1]))
            for field in FIELDS}


def at_vgs(device, length, vgs, corner="tt", temp=None, vds=0.6, path=GMID_TABLE):
    """Interpolate every column at one |VGS|."""
    data = curve(device, length, corner, temp, vds, path)
    if not data["vgs"][0] <= vgs <= data["vgs"][-1]:
        raise TableError(f"VGS {vgs} outside the sweep")
    return {field: float(np.interp(vgs, data["vgs"], data[field])) for field in FIELDS}


def vgs_for_current(device, length, id_w, corner="tt", temp=None, vds=0.6, path=GMID_TABLE):
    """|VGS| at which the current density reaches id_w (A/um)."""
    data = curve(device, length, corner, temp, vds, path)
    current = data["id_w"]
    if not current[0] <= id_w <= current[-1]:
        raise TableError(f"ID/W {id_w} outside the sweep")
    return float(np.interp(np.log(id_w), np.log(current), data["vgs"]))


@lru_cache(maxsize=None)
def _delay(path):
    table = {}
    for row in _rows(path):
        try:
            table[(row["cell"], row["arc"], row["corner"])] = {
                "delay_ps": float(row["delay_ps"]),
                "slew_ps": float(row["slew_ps"]),
            }
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"garbled row in {path}: {row}") from error
    return table


def delay(cell, arc, corner="tt", path=DELAY_TABLE):
    """Delay and output slew (ps) of one kit cell arc at a named corner."""
    table = _delay(str(path))
    key = (cell, arc, corner)
    if key not in table:
        raise TableError(f"no delay for {cell} {arc} at {corner}")
    return table[key]
