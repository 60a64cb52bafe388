# ==============================================================================
# spectrum.py : whole loop at typical and its bitstream spectrum
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

from model import spectrum

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "spectrum"
TONE_HZ = 240.625e6
RECORD_CLOCKS = 512


def run_loop():
    """The loop bench at typical through signoff sim, and its bitstream."""
    result = subprocess.run(["signoff", "sim", "signoff/pacora.toml", "loop", "--corner", "tt",
                             "--out", str(OUT)], cwd=ROOT, text=True)
    if result.returncode != 0:
        sys.exit("signoff sim of the loop bench failed")
    found = sorted(OUT.glob("spec/loop/tt*/dout.txt"))
    if not found:
        sys.exit(f"no bitstream under {OUT}")
    return found[0]


def plot(bits, path):
    measured = spectrum.spectrum(bits)
    frequency = measured.frequency
    density = 10 * np.log10(np.maximum(measured.density * measured.resolution, 1e-20))
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    axis.plot(frequency / 1e6, density, linewidth=0.8)
    axis.axvline(spectrum.alias(TONE_HZ) / 1e6, color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlabel("bitstream frequency (MHz); 80 MHz is the 240 MHz IF")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"DOUT, {bits.size} clocks, typical corner, schematic")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    # a bitstream file may be given instead of a new run
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else run_loop()
    bits = np.loadtxt(source)[-RECORD_CLOCKS:]
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "spectrum_tt.png"
    plot(bits, path)
    print(f"notch_db = {spectrum.notch_db(bits, frequency=TONE_HZ):.2f}")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
