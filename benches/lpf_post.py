import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sampling_clock.blocks import BlockError, filter_fit, read_sweep  # noqa: E402

TABLE = "lpf_ac.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lpf_post: SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        frequency, columns = read_sweep(Path(folder) / TABLE, ["filter_re", "filter_im"])
        r, c1, c2 = filter_fit(frequency, columns["filter_re"] + 1j * columns["filter_im"])
    except BlockError as error:
        print(f"lpf_post: {error}", file=sys.stderr)
        return 1

    # Zero of R with C1, and the pole of R with C1 and the shunt C2 in series
    zero = 1 / (2 * 3.141592653589793 * r * c1)
    pole = (c1 + c2) / (2 * 3.141592653589793 * r * c1 * c2)
    print(f"r_kohm = {r / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.4f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"zero_khz = {zero / 1e3:.4f}")
    print(f"pole_mhz = {pole / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
