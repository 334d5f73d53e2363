import argparse
import resource
import sys
import time
from pathlib import Path

from sampling_clock import bench, blocks, ngspice, noise, supply
from sampling_clock.model import (
    LOCK_PHASES, Params, cold_start, judged_loop, lag_pole_zero_hz, lock_range_v, loop_figures, open_loop_gain,
    supply_dj_ps)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at a corner and print the loop figures")
    parser.add_argument("--corner", default="tt", help="outside sign-off")
    parser.add_argument("--header", help="outside sign-off: an expanded model header in place of the .lib call")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--params-out", help="also write the fitted parameters as JSON")
    parser.add_argument("--params", help="outside sign-off: parameters from an earlier --params-out, in place of the block runs")
    arguments = parser.parse_args(argv)

    given = bench.signoff()
    if given is not None:
        header, cells, vdd, corner, folder = given
    else:
        process, vdd, temp = ngspice.CORNERS[arguments.corner]
        header = Path(arguments.header).read_text() if arguments.header else ngspice.standalone_header(process, vdd, temp)
        cells = bench.cell_text(bench.BLOCKS)
        corner = arguments.corner
        folder = Path(arguments.out)
        ngspice.standalone_init(folder)
    began = time.process_time()

    figures = {}
    try:
        if arguments.params and given is None:
            params = Params.from_json(arguments.params)
        else:
            params, details = blocks.fit(header, cells, vdd, corner, folder / "blocks")
            if arguments.params_out:
                params.to_json(arguments.params_out)
        vlock, kvco = params.lock_point()
        if not params.supply:
            params.supply = supply.sensitivities(header, cells, folder / "supply", band=params.lock_band(), vctrl=vlock)
        params.to_json(folder / "params.json")
        if arguments.params_out:
            params.to_json(arguments.params_out)

        unity, margin = loop_figures(params)
        judged = judged_loop(params)
        up, down = params.pump_a(vlock)
        figures["bandwidth_mhz"] = judged["bandwidth_hz"] / 1e6
        figures["phase_margin_deg"] = judged["phase_margin_deg"]
        figures["bandwidth_lock_mhz"] = unity / 1e6
        figures["phase_margin_lock_deg"] = margin
        figures["bandwidth_low_gain_mhz"] = judged["bandwidth_low_hz"] / 1e6
        figures["bandwidth_high_gain_mhz"] = judged["bandwidth_high_hz"] / 1e6
        figures["kvco_margin_mhz_per_v"] = judged["margin_gain_hz_per_v"] / 1e6
        figures["vctrl_cap_margin_pf"] = judged["margin_varactor_f"] * 1e12
        figures["vctrl_cap_bandwidth_pf"] = judged["bandwidth_varactor_f"] * 1e12
        range_low, range_high = lock_range_v(params)
        figures["lock_range_low_v"] = range_low
        figures["lock_range_high_v"] = range_high
        pole, zero = lag_pole_zero_hz(params)
        if pole is not None:
            figures["varactor_pole_mhz"] = pole / 1e6
            figures["varactor_zero_mhz"] = zero / 1e6
        figures["vco_fast_ratio"] = params.vco_fast_ratio
        figures["vco_lag_ns"] = params.vco_lag_s * 1e9
        figures["vctrl_cap_fast_ratio"] = params.vctrl_cap_fast_ratio
        figures["icp_r_relative"] = (up + down) / 2 * params.r_ohm / (params.icp_nominal_a * params.r_nominal_ohm)
        figures["c2_pf"] = params.c2_f * 1e12
        figures["vctrl_cap_pf"] = params.vctrl_cap_f * 1e12
        figures["r_kohm"] = params.r_ohm / 1e3
        figures["kvco_mhz_per_v"] = kvco / 1e6
        figures["vctrl_lock_v"] = vlock

        start = cold_start(params, LOCK_PHASES)
        figures["lock_time_us"] = start["lock_time_s"] * 1e6
        figures["lock_time_best_us"] = min(start["lock_times_s"]) * 1e6
        if start["locked_s"] is not None:
            figures["locked_us"] = start["locked_s"] * 1e6
        total, vco_part, edge_part = supply_dj_ps(params)
        figures["supply_dj_pp_ps"] = total
        figures["supply_dj_vco_pp_ps"] = vco_part
        figures["supply_dj_edge_pp_ps"] = edge_part

        if corner == "tt":
            sources = noise.sources(header, cells, folder / "noise", band=params.lock_band(), vctrl=vlock)
            result = noise.jitter(sources, params, open_loop_gain)
            noise.plot(result, folder / "phase_noise.png")
            figures["jitter_rms_ps"] = result["jitter_rms_ps"]
    except Exception as error:      # every failure of a run or a fit voids the bench
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        print(f"model: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (time.process_time() - began + children.ru_utime + children.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if "jitter_rms_ps" in figures:
        print("jitter_rms_ps is an estimate from .noise and the impulse sensitivity function")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
