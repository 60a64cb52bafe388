# ==============================================================================
# resonator.py : trim and small-signal f0 of the loaded resonator
# ==============================================================================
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
    spice.bench_main("resonator", main)
