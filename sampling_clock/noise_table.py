import argparse
import json
import shlex
import sys
import time
from pathlib import Path

import numpy

from sampling_clock import fingers, loop, model, noise, supply

OFFSETS_HZ = (1e4, 1e5, 1e6, 1e7)
NAMES = {"vco": "VCO", "pump": "pump", "resistor": "filter resistor", "reference": "reference (assumed)",
         "rail": "ILFD, taps and buffers through ``vddc``"}


def level_at(result, name, offset):
    frequency = numpy.asarray(result["frequency_hz"])
    level = result["total_dbc_hz"] if name == "total" else result["phase_noise_dbc_hz"][name]
    if not frequency[0] <= offset <= frequency[-1]:
        raise noise.NoiseError(f"{offset:g} Hz is outside the integrated band")
    return float(numpy.interp(numpy.log10(offset), numpy.log10(frequency), level))


def table(result, run, command):
    """Phase noise at the outputs by source at a few offsets, and each source's jitter, as reStructuredText."""
    header = ["source", *(f"at {offset / 1e6:g} MHz, dBc/Hz" if offset >= 1e6 else f"at {offset / 1e3:g} kHz, dBc/Hz"
                          for offset in OFFSETS_HZ), "jitter, ps rms"]
    names = [name for name in NAMES if name in result["phase_noise_dbc_hz"]]
    unknown = set(result["phase_noise_dbc_hz"]) - set(NAMES)
    if unknown:
        raise noise.NoiseError(f"no label for the sources {sorted(unknown)}")
    rows = []
    for name in [*names, "total"]:
        jitter = result["jitter_rms_ps"] if name == "total" else result["jitter_by_source_ps"][name]
        rows.append([NAMES.get(name, "total"), *(f"{level_at(result, name, offset):.1f}" for offset in OFFSETS_HZ),
                     f"{jitter:.3f}"])
    lines = [".. Generated file, do not edit.", f".. Made by: {command}", f".. From {run}.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for entries in [header, *rows]:
        for index, entry in enumerate(entries):
            lines.append(f"   {'*' if index == 0 else ' '} - {entry}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise by source from a model bench's run folder at tt, "
                                                 "with its header, cells and fitted parameters")
    parser.add_argument("run", type=Path, help="the model bench's run folder, for example build/signoff/sampling_clock/spec/model/tt")
    parser.add_argument("--label", required=True, help="the run the folder comes from")
    parser.add_argument("--out", type=Path, default=Path("build/noise_table"))
    parser.add_argument("--table", type=Path, help="reStructuredText table to write")
    arguments = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    command = "python3 -m sampling_clock.noise_table " + " ".join(shlex.quote(str(word)) for word in words)

    folder = arguments.out.resolve()
    loop.standalone_init(folder)
    began = time.process_time()
    try:
        header = (arguments.run / "header.spice").read_text()
        cells = fingers.merge((arguments.run / "cells.spice").read_text())
        params = model.Params.from_json(arguments.run / "params.json")
        vlock, _ = params.lock_point()
        sources = noise.sources(header, cells, folder, band=params.lock_band(), vctrl=vlock)
        result = noise.jitter(sources, params, model.open_loop_gain)
        text = table(result, arguments.label, command)
    except (OSError, ValueError, KeyError, noise.NoiseError, supply.SupplyError, fingers.FingerError) as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    (folder / "jitter_by_source.json").write_text(json.dumps(result["jitter_by_source_ps"], indent=1))
    if arguments.table:
        arguments.table.write_text(text)
    print(text)
    print(f"jitter_rms_ps = {result['jitter_rms_ps']:.4g}")
    print(f"cpu_minutes = {sources['cpu_minutes'] + (time.process_time() - began) / 60:.3g}")
    print("jitter_rms_ps is an estimate from .noise and the impulse sensitivity function")
    return 0


if __name__ == "__main__":
    sys.exit(main())
