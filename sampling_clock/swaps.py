import argparse
import sys
from pathlib import Path

from sampling_clock import loop, waveform

# Blocks in the order they replace their behavioural stand-ins
ORDER = ("tapbuf", "tspc_div2", "outbuf", "ilfd_dac", "ilfd", "vddc", "bias", "lpf", "cp", "pfd", "vco")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Swap the loop's blocks to transistors one at a time, at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/swaps")
    parser.add_argument("--first", type=int, default=1, help="start with this many blocks already swapped")
    arguments = parser.parse_args(argv)

    process, vdd, temp = loop.CORNERS[arguments.corner]
    header = loop.standalone_header(process, vdd, temp)
    loop.standalone_init(Path(arguments.out))
    summary = Path(arguments.out) / "summary.txt"
    summary.parent.mkdir(parents=True, exist_ok=True)
    failures = 0
    with open(summary, "w") as table:
        table.write("step transistors lock_phase_ps power_mw ngspice_minutes result\n")
        for step in range(arguments.first, len(ORDER) + 1):
            swapped = ORDER[:step]
            folder = Path(arguments.out) / f"{step:02d}_{swapped[-1]}"
            try:
                figures = loop.run(folder, header, loop.cell_text(swapped), vdd, arguments.corner)
                result = "locked" if figures["lock_phase_ps"] <= 50 else "not settled"
                line = f"{step} {','.join(swapped)} {figures['lock_phase_ps']:.1f} {figures['power_mw']:.2f} {figures['ngspice_minutes']:.2f} {result}"
            except (loop.LoopError, loop.NgspiceError, waveform.MeasurementError) as error:
                result = "failed"
                line = f"{step} {','.join(swapped)} - - - failed: {error}"
            failures += result != "locked"
            print(line, flush=True)
            table.write(line + "\n")
            table.flush()
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
