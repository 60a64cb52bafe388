# ==============================================================================
# trim.py : F and Q code search on the loaded resonator
# ==============================================================================
import dataclasses
import fcntl
import hashlib
import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import spice

F_BITS = 5 + 3
Q_BITS = 5
F_TARGET_HZ = 240e6
Q_TARGET = 80.0
Q_START = 8
FIT_SPAN = 0.12           # fraction of f0 on each side used by the pole fit
FIXTURE = spice.ROOT / "benches" / "loaded_resonator.spice"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def pole_fit(frequency, response, span=FIT_SPAN):
    """Natural frequency and signed Q of the complex pole pair nearest the peak.

    1/H is fitted as a + b s + c s^2 around the peak, so a pole pair in the
    right half plane gives a negative Q.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise ValueError("pole fit needs matching one-dimensional records of 8 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("pole fit got a non-finite point")
    peak = frequency[np.argmax(np.abs(response))]
    window = np.abs(frequency - peak) <= span * peak
    if np.count_nonzero(window) < 5:
        raise ValueError("too few points around the peak for a pole fit")
    # s is taken in units of the peak's angular frequency to keep the fit well conditioned
    s = 1j * frequency[window] / peak
    basis = np.column_stack([np.ones_like(s), s, s * s])
    coefficients, *_ = np.linalg.lstsq(basis, 1.0 / response[window], rcond=None)
    poles = np.roots(coefficients[::-1])
    pole = poles[np.argmax(poles.imag)]
    if pole.imag <= 0:
        raise ValueError("no complex pole pair near the peak")
    natural = abs(pole)
    return natural * peak, natural / (-2.0 * pole.real)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
DECK_HEAD = """* loaded resonator {title}
{{header}}
{{netlist}}
.include {fixture}
VDD   vdd  0 {vdd}
VPD   pd   0 0
"""

STATIC_BODY = """VCKC  ckc  0 0
VCKD  ckd  0 {vdd}
VV    v    0 {vdd}
VSP   srcp 0 dc 0 ac 0.5
VSN   srcn 0 dc 0 ac -0.5
{codes}
XDUT vdd 0 pd ckc ckd v srcp srcn n1p n1n n2p n2n f0 f1 f2 f3 f4 f5 f6 f7 q0 q1 q2 q3 q4 loaded_resonator
.control
set num_threads=1
{control}
quit
.endc
.end
"""


def static_deck(corner, f_code, q_code, control):
    """The loaded resonator with its clocks held, the input on an AC source, and a control body."""
    return (DECK_HEAD.format(title="static", fixture=FIXTURE, vdd=corner.vdd)
            + STATIC_BODY.format(vdd=corner.vdd, codes=_codes(f_code, q_code, corner.vdd), control=control))


def _codes(f_code, q_code, level):
    return spice.code_sources("f", f_code, F_BITS, level) + "\n" + spice.code_sources("q", q_code, Q_BITS, level)


def _alter_codes(f_code, q_code, level):
    lines = [f"alter vf{bit} dc = {level if f_code >> bit & 1 else 0}" for bit in range(F_BITS)]
    lines += [f"alter vq{bit} dc = {level if q_code >> bit & 1 else 0}" for bit in range(Q_BITS)]
    return "\n".join(lines)


def ac_points(corner, header, codes, directory, name):
    """f0 and signed Q of the loaded resonator for each (F, Q) pair, in one run."""
    # 100 points a decade put about ten inside the fit span; on the nine trims
    # of the ring-down bench they give f0 within 0.3 kHz and Q within 0.06% of
    # 400 points a decade, in a quarter of the points.
    runs = []
    for index, (f_code, q_code) in enumerate(codes):
        runs += [_alter_codes(f_code, q_code, corner.vdd),
                 "ac dec 100 100e6 600e6",
                 f"wrdata {name}_{index}.txt real(v(n2p,n2n)) imag(v(n2p,n2n))"]
    deck = static_deck(corner, *codes[0], "\n".join(runs))
    spice.run(deck, directory, name, header=header, netlist=corner.netlist)
    results = []
    for index in range(len(codes)):
        table = spice.read_table(directory / f"{name}_{index}.txt", 2)
        results.append(pole_fit(table[:, 0], table[:, 1] + 1j * table[:, 2]))
    return results


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Trim:
    f_code: int
    q_code: int
    f0_hz: float
    q: float
    f0_lowest_code_hz: float
    f0_highest_code_hz: float


def nearest_code(values, codes, target):
    """The code whose value is nearest the target, the lower code on a tie."""
    values = np.asarray(values, dtype=float)
    order = np.argsort(codes)
    best = min(order, key=lambda index: (abs(values[index] - target), codes[index]))
    return codes[best]


def trim(corner, directory, header=None, f_target=F_TARGET_HZ, q_target=Q_TARGET):
    """Codes that centre f0 on the target, then the Q code nearest the target Q.

    1/f0 is close to linear in the F code (binary capacitance) and 1/Q in the Q
    code (binary conductance), so each search fits the two ends and then checks
    the codes around the prediction. Only codes with a positive Q are taken.
    """
    header = header or corner.header
    top_f, top_q = 2 ** F_BITS - 1, 2 ** Q_BITS - 1

    (f_low, _), (f_high, _) = ac_points(corner, header, [(0, Q_START), (top_f, Q_START)], directory, "trim_f")
    slope = (1 / f_high - 1 / f_low) / top_f
    f_code = int(np.clip(round((1 / f_target - 1 / f_low) / slope), 0, top_f))

    (_, q_low), (_, q_high) = ac_points(corner, header, [(f_code, 0), (f_code, top_q)], directory, "trim_q")
    if q_low <= 0:
        raise spice.SimulationError(f"loaded resonator is unstable with Q code 0 (Q {q_low:.1f})")
    damping = np.linspace(1 / q_low, 1 / q_high, top_q + 1)
    allowed = [code for code in range(top_q + 1) if damping[code] > 0]
    q_code = min(allowed, key=lambda code: abs(1 / damping[code] - q_target))

    candidates = [code for code in (f_code - 1, f_code, f_code + 1) if 0 <= code <= top_f]
    checks = ac_points(corner, header, [(code, q_code) for code in candidates], directory, "trim_check")
    f0_values = [point[0] for point in checks]
    f_code = nearest_code(f0_values, candidates, f_target)
    f0, q = checks[candidates.index(f_code)]
    return Trim(f_code, q_code, f0, q, f_low, f_high)


# ------------------------------------------------------------------------------
# One trim for many runs
# ------------------------------------------------------------------------------
def trim_inputs(header, netlist, vdd):
    """A digest of everything a trim reads, with the header's comments and seed left out.

    The seed only draws mismatch, which a nominal header does not have, so the
    mismatch samples of one corner and temperature share one digest.
    """
    text = Path(header).read_text()
    text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
    text = re.sub(r"\bseed=\S+", "", text)
    digest = hashlib.sha256(text.encode())
    for path in (netlist, FIXTURE):
        digest.update(Path(path).read_bytes())
    digest.update(f"{vdd!r} {F_TARGET_HZ!r} {Q_TARGET!r} {F_BITS} {Q_BITS}".encode())
    return digest.hexdigest()[:16]


def shared_trim(corner, header, folder):
    """The trim on this header and the folder it ran in, once for every run that shares folder.

    The first run to take the folder's lock trims in a subfolder named by the
    digest of its inputs and leaves the codes there; the runs after it read
    them. A record that cannot be read fails rather than being trimmed again.
    """
    place = Path(folder) / trim_inputs(header, corner.netlist, corner.vdd)
    place.mkdir(parents=True, exist_ok=True)
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = place / "trim.json"
        if not record.exists():
            codes = trim(corner, place, header=header)
            partial = place / "trim.json.part"
            partial.write_text(json.dumps(dataclasses.asdict(codes)))
            partial.replace(record)
        try:
            return Trim(**json.loads(record.read_text())), place
        except (ValueError, TypeError) as error:
            raise spice.SimulationError(f"{record} holds no trim: {error}") from None
