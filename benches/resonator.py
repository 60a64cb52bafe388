# ==============================================================================
# resonator.py : trim and small-signal f0 of the loaded resonator
# ==============================================================================
import sys

from model import spice, trim


def main():
    corner = spice.Corner.from_environment()
    result = trim.trim(corner, corner.directory)

    print(f"f0_mhz = {result.f0_hz / 1e6:.4f}")
    print(f"q_ac = {result.q:.2f}")
    print(f"f_code = {result.f_code}")
    print(f"q_code = {result.q_code}")
    print(f"f0_lowest_code_mhz = {result.f0_lowest_code_hz / 1e6:.3f}")
    print(f"f0_highest_code_mhz = {result.f0_highest_code_hz / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"resonator: {error}", file=sys.stderr)
        sys.exit(1)
