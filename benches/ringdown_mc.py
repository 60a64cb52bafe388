# ==============================================================================
# ringdown_mc.py : nominal trim, then ring down one mismatch sample
# ==============================================================================
from model import spice, trim

Q_MIN = 30
TAIL_MAX = 0.5
CYCLES = (5, 40)          # a shorter ring than the ringdown bench, for 80 samples a run


def main():
    corner = spice.Corner.from_environment()

    # trim on the corner's nominal devices, so every sample gets the same codes
    result = trim.trim(corner, corner.directory, header=corner.nominal_header())
    q, tail = trim.ring_down(corner, result.f_code, result.q_code, result.f0_hz, corner.directory, "ring",
                             cycles=CYCLES)

    print(f"ok = {int(q >= Q_MIN and tail <= TAIL_MAX)}")
    print(f"q = {q:.2f}")
    print(f"tail = {tail:.4f}")
    print(f"f_code = {result.f_code}")
    print(f"q_code = {result.q_code}")


if __name__ == "__main__":
    spice.bench_main("ringdown_mc", main)
