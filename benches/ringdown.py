# ==============================================================================
# ringdown.py : trim, then ring the loaded resonator down after a kick
# ==============================================================================
from model import spice, trim

Q_MIN = 30
TAIL_MAX = 0.5


def main():
    corner = spice.Corner.from_environment()
    result = trim.trim(corner, corner.directory)
    q, tail = trim.ring_down(corner, result.f_code, result.q_code, result.f0_hz, corner.directory, "ring")

    print(f"q = {q:.2f}")
    print(f"tail = {tail:.4f}")
    print(f"ok = {int(q >= Q_MIN and tail <= TAIL_MAX)}")
    print(f"q_ac = {result.q:.2f}")
    print(f"f_code = {result.f_code}")
    print(f"q_code = {result.q_code}")


if __name__ == "__main__":
    spice.bench_main("ringdown", main)
