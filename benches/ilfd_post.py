import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sampling_clock.waveform import PHASES, MeasurementError, duty_error_pct, quadrature, read_table  # noqa: E402

WAVE_FILE = "ilfd_wave.txt"


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        print(f"ilfd_post: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print(f"ilfd_post: SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number", file=sys.stderr)
        return 2

    try:
        time, columns = read_table(Path(os.environ["SIGNOFF_DIR"]) / WAVE_FILE, [f"v({name})" for name in PHASES])
        waves = {name: columns[f"v({name})"] for name in PHASES}
        spacing = quadrature(time, waves, vdd / 2)
    except MeasurementError as error:
        print(f"ilfd_post: {error}", file=sys.stderr)
        return 1
    print(f"quad_error_deg = {spacing.error_deg:.4f}")

    # An output whose cycles wander still has a spacing but no duty, and the duty row then fails for want of a figure
    try:
        duty_error = duty_error_pct(time, waves, vdd / 2)
    except MeasurementError as error:
        print(f"ilfd_post: no duty figure: {error}", file=sys.stderr)
        return 0
    print(f"duty_error_pct = {duty_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
