# ==============================================================================
# ringdown_mc.py : nominal trim, then ring down one mismatch sample
# ==============================================================================
from model import ring, spice, trim

Q_MIN = 30
TAIL_MAX = 0.5

# The sample's ring is fitted as damped modes over one kicked run, so the
# ring_decays window (cycles 5 to 100) is judged from the least damped mode
# without a second, unkicked run. 30 cycles give the same Q within 0.1% as
# 100 cycles in the trim state at slow.
CYCLES = 30


def main():
    corner = spice.Corner.from_environment()

    # codes from the corner's nominal devices, so every sample gets the same
    # ones; the samples of one corner and temperature share a single trim
    codes, place = trim.shared_trim(corner, corner.nominal_header(), corner.directory.parent / "nominal_trim")
    (corner.directory / "trim_folder.txt").write_text(f"{place}\n")
    (f0, q_ac), = trim.ac_points(corner, corner.header, [(codes.f_code, codes.q_code)], corner.directory,
                                 "sample_ac")

    mode = ring.sample_ring(corner, codes.f_code, codes.q_code, codes.f0_hz, CYCLES, corner.directory)
    tail = ring.window_ratio(mode.q)

    print(f"ok = {int(mode.q >= Q_MIN and tail <= TAIL_MAX)}")
    print(f"q = {mode.q:.2f}")
    print(f"tail = {tail:.4f}")
    print(f"f0_ring_mhz = {mode.f0_hz / 1e6:.3f}")
    print(f"fit_residual_pct = {100 * mode.residual:.2f}")
    print(f"f0_mhz = {f0 / 1e6:.3f}")
    print(f"q_ac = {q_ac:.2f}")
    print(f"f_code = {codes.f_code}")
    print(f"q_code = {codes.q_code}")


if __name__ == "__main__":
    spice.bench_main("ringdown_mc", main)
