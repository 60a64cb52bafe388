# ==============================================================================
# spice.py : ngspice runs for command benches
# ==============================================================================
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no such vector"
                           r"|could not find|undefined (parameter|subcircuit)", re.IGNORECASE | re.MULTILINE)
FIGURE_PATTERN = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
RUN_LIMIT_S = 3600
KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner from the sign-off environment
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddd: float
    temp: float
    header: Path
    netlist: Path
    directory: Path
    seed: str = ""

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(key)]
        if missing:
            raise SimulationError("sign-off environment lacks " + ", ".join(missing))
        corner = cls(name=environ["SIGNOFF_CORNER"], process=environ.get("SIGNOFF_PROCESS", ""),
                     vdd=float(environ["SIGNOFF_VDD"]),
                     vddd=float(environ.get("SIGNOFF_VDDD", environ["SIGNOFF_VDD"])),
                     temp=float(environ["SIGNOFF_TEMP"]), header=Path(environ["SIGNOFF_HEADER"]),
                     netlist=Path(environ["SIGNOFF_NETLIST"]), directory=Path(environ["SIGNOFF_DIR"]),
                     seed=environ.get("SIGNOFF_SEED", ""))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return corner

    @property
    def mismatch(self):
        return "_mismatch" in self.header.read_text()

    def nominal_header(self):
        """The header with every mismatch section replaced by its corner section.

        A trim must see the corner's nominal devices, never the sample it trims for.
        """
        text = self.header.read_text()
        text = re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE)
        path = self.directory / "header_nominal.spice"
        path.write_text(text)
        return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def code_sources(prefix, code, bits, level, reference="0"):
    """Voltage sources that put a binary code on pins PREFIX0 .. PREFIX{bits-1}."""
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} does not fit {bits} bits")
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} {reference} {level if code >> bit & 1 else 0}"
                     for bit in range(bits))


def run(deck, directory, name, header=None, netlist=None, limit_s=RUN_LIMIT_S):
    """Run one ngspice deck in batch mode and return its log.

    The deck text may hold {header} and {netlist}, which become .include lines.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    includes = {"header": f".include {header}" if header else "",
                "netlist": f".include {netlist}" if netlist else "", "root": str(ROOT)}
    path = directory / f"{name}.sp"
    path.write_text(deck.format(**includes))

    # the kit's OSDI models load from .spiceinit beside the deck
    if not KIT_SPICEINIT.is_file():
        raise SimulationError(f"{KIT_SPICEINIT} is missing")
    (directory / ".spiceinit").write_text(KIT_SPICEINIT.read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True,
                                text=True, env=environment, timeout=limit_s)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} ran past {limit_s} s") from error
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name} exited with {result.returncode}, see {directory / name}.log")
    found = ERROR_PATTERN.search(log)
    if found:
        raise SimulationError(f"{name}: {found.group(0).strip()}, see {directory / name}.log")
    return log


def figures(log):
    """Every 'name = number' line of a log, the last value of each name."""
    return {name: float(value) for name, value in FIGURE_PATTERN.findall(log)}


def read_table(path, columns):
    """A wrdata file as an array of (rows, columns), with the scale column dropped from pairs."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    return np.column_stack([data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)])


def bench_main(name, main):
    """Run a command bench's main; a failed simulation or a bad record exits non-zero."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
