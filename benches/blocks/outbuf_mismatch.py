import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sampling_clock.waveform import PHASES, MeasurementError, crossings, duty, duty_error_pct, quadrature, read_table  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "rescap": "res_typical__cap_typical", "temp": 27, "vdd": 1.8, "trim": 7,
           "swing": 0.5801, "common": 0.6251},
    "ss": {"fet": "ss", "res": "high", "rescap": "res_high__cap_high", "temp": 85, "vdd": 1.71, "trim": 11,
           "swing": 0.5513, "common": 0.6478},
    "ff": {"fet": "ff", "res": "low", "rescap": "res_low__cap_low", "temp": -40, "vdd": 1.89, "trim": 4,
           "swing": 0.5782, "common": 0.5942},
}
SHIFT = 0.01
# threshold mismatch coefficients of the kit's models_global.spice, V um
PELGROM = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_hvt": 5.5e-3}
NODES = ("q0", "q90", "q180", "q270")


def header(corner):
    values = CORNERS[corner]
    cap = "nom" if values["res"] == "nom" else values["res"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{values['fet']}", f"parameters_res_{values['res']}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines.append(f".include {KIT}/corners/{values['fet']}.spice")
    lines.append(f".include {KIT}/corners/{values['fet']}/specialized_cells.spice")
    lines.append(f".include {KIT}/rescap/{values['rescap']}.spice")
    lines.append(f".include {KIT}/rescap/{values['rescap']}__lin.spice")
    lines.append(f".temp {values['temp']}")
    return lines


def logical_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scan_copy(netlist):
    """The buffer again as outbuf_scan, every gate behind its own source of dv_NAME volts."""
    body, devices = [], []
    for line in logical_lines(netlist):
        words = line.split()
        if words[:2] == [".subckt", "outbuf"]:
            body.append(line.replace(".subckt outbuf", ".subckt outbuf_scan", 1))
        elif words and words[0].upper().startswith("XM") and "fet" in line:
            name = words[0]
            size = {key.upper(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            kind = words[5].replace("sky130_fd_pr__", "")
            devices.append((name, PELGROM[kind] / (float(size["L"]) * float(size["W"])) ** 0.5))
            body.append(f"V{name} g_{name} {words[2]} {{dv_{name}}}")
            body.append(" ".join([words[0], words[1], f"g_{name}"] + words[3:]))
        else:
            body.append(line)
    return devices, [f".param dv_{name}=0" for name, _ in devices] + body


def deck(corner, ilfd, netlist, body, runs):
    values = CORNERS[corner]
    trim = values["trim"]
    lines = [f"outbuf gate offset scan at {corner}"] + header(corner)
    lines += [f".param vdd={values['vdd']}"]
    lines += [f".include {ROOT}/build/netlist/{cell}.spice" for cell in ("vddc", "ilfd_dac", "tapbuf", "tspc_div2")]
    lines += [f".include {netlist}", f".include {ilfd}"] + body
    lines += [
        "Vdd VDD 0 {vdd}",
        "Xrail VDD 0 vddc vddc",
    ]
    for bit in range(4):
        lines.append(f"Vt{bit} t{bit} 0 {{{values['vdd']}*{(trim >> bit) & 1}}}")
    lines += [
        "Xdac vddc 0 t0 t1 t2 t3 vbn vbp ilfd_dac",
        f"Vinjp injp 0 sin({values['common']} {values['swing']} 1.44g 0 0 0)",
        f"Vinjn injn 0 sin({values['common']} {values['swing']} 1.44g 0 0 180)",
        "Rinjp injp vco_p 180",
        "Rinjn injn vco_n 180",
        "Xilfd vddc 0 vco_p vco_n vbp vbn q0 q90 q180 q270 ilfd",
        "Xtap0 vddc 0 q0 tap0 tapbuf",
        "Xtap90 vddc 0 q90 tap90 tapbuf",
        "Xtap180 vddc 0 q180 tap180 tapbuf",
        "Xtap270 vddc 0 q270 tap270 tapbuf",
        "Xdiv vddc 0 tap0 div2 tspc_div2",
        "Xout0 VDD vddc 0 q0 q180 clk0 clk180 outbuf_scan",
        "Xout90 VDD vddc 0 q90 q270 clk90 clk270 outbuf",
    ]
    lines += [f"C{name} {name} 0 200f" for name in PHASES]
    lines += [
        ".ic v(q0)=0 v(q90)=0 v(q180)=1.2 v(q270)=1.2",
        ".option noinit",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({name})" for name in PHASES + NODES) + " v(vddc)",
    ]
    for run in runs:
        if run != "nominal":
            lines.append(f"alterparam dv_{run} = {SHIFT}")
            lines.append("reset")
        lines.append("tran 1p 30n 12n 5p")
        lines.append(f"wrdata wave_{run}.txt " + " ".join(f"v({name})" for name in PHASES + NODES) + " v(vddc)")
        if run != "nominal":
            lines.append(f"alterparam dv_{run} = 0")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(path):
    names = [f"v({name})" for name in PHASES + NODES] + ["v(vddc)"]
    time, columns = read_table(path, names)
    vdd = float(np.max(columns["v(clk0)"]))
    waves = {name: columns[f"v({name})"] for name in PHASES}
    outputs = quadrature(time, waves, vdd / 2)
    outputs.duty_error = duty_error_pct(time, waves, vdd / 2)
    outputs.duty = {name: 50 + duty_error_pct(time, {name: wave}, vdd / 2) * np.sign(duty(time, wave, vdd / 2) - 50)
                    for name, wave in waves.items()}
    mid = float(np.mean(columns["v(vddc)"])) / 2
    ring = quadrature(time, {phase: columns[f"v({node})"] for phase, node in zip(PHASES, NODES)}, mid)
    q0 = columns["v(q0)"]
    rises = crossings(time, q0, mid, "rise")
    slopes = np.gradient(q0, time)
    rate = float(np.mean(np.interp(rises, time, slopes))) / 1e9
    return outputs, ring, rate


def relative(quad):
    """Phases of clk0 and clk180 against clk90 and clk270, which the scanned buffer does not drive."""
    phase = quad.phase_deg
    ref = (phase["clk90"] + phase["clk270"] - 180.0) / 2
    return {"clk0": -ref, "clk180": phase["clk180"] - ref - 180.0}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--ilfd", default=str(ROOT / "build/extracted/ilfd.spice"))
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/outbuf.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/outbuf_mismatch"))
    parser.add_argument("--nominal", action="store_true", help="the run without offsets alone")
    parser.add_argument("--half", action="store_true",
                        help="scan the outp chain and its pair devices only, and take the outn chain as its mirror")
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args()

    out = Path(args.out) / args.corner
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set ngbehavior=hsa\n")
    devices, body = scan_copy(args.netlist)
    runs = ["nominal"] + [name for name, _ in devices]
    if args.nominal:
        runs, devices, args.j = ["nominal"], [], 1
    elif args.half:
        devices = [(name, sigma) for name, sigma in devices if name.endswith("P") or name.endswith("PS")]
        runs = ["nominal"] + [name for name, _ in devices]
    groups = [runs[k::args.j] for k in range(args.j)]

    def simulate(index):
        path = out / f"scan_{index}.sp"
        path.write_text(deck(args.corner, Path(args.ilfd).resolve(), Path(args.netlist).resolve(), body,
                             groups[index]))
        with open(out / f"scan_{index}.log", "w") as log:
            return subprocess.run(["ngspice", "-b", path.name], cwd=out, stdout=log, stderr=subprocess.STDOUT).returncode

    with ThreadPoolExecutor(args.j) as pool:
        codes = list(pool.map(simulate, range(args.j)))
    if any(codes):
        print(f"error: ngspice exit codes {codes}, logs in {out}")
        return 1

    try:
        outputs, ring, rate = measure(out / "wave_nominal.txt")
    except (MeasurementError, OSError) as error:
        print(f"error: nominal run: {error}")
        return 1
    base = relative(outputs)
    print("duty, %: " + ", ".join(f"{name} {value:.2f}" for name, value in outputs.duty.items()))
    print(f"corner {args.corner}: output error {outputs.error_deg:.3f} deg, ring error {ring.error_deg:.3f} deg, "
          f"duty error {outputs.duty_error:.3f} %, q0 rising at {rate:.2f} V/ns, {outputs.cycles} cycles")
    print(f"{'device':10s} {'clk0 deg':>9s} {'clk180 deg':>11s} {'sigma mV':>9s} {'rms deg':>8s}"
          f"   phase moved by {1e3 * SHIFT:.0f} mV on the gate, and by the device's own threshold sigma")
    failed = 0
    total = {"clk0": 0.0, "clk180": 0.0}
    for name, sigma in devices:
        try:
            shifted, _, _ = measure(out / f"wave_{name}.txt")
        except (MeasurementError, OSError) as error:
            print(f"error: {name}: {error}")
            failed += 1
            continue
        moved = relative(shifted)
        change = {phase: moved[phase] - base[phase] for phase in total}
        share = max(abs(value) for value in change.values()) * sigma / SHIFT
        for phase in total:
            total[phase] += (change[phase] * sigma / SHIFT) ** 2
        print(f"{name:10s} {change['clk0']:9.3f} {change['clk180']:11.3f} {1e3 * sigma:9.2f} {share:8.3f}")
    # Adjacent outputs come from different buffers, so a spacing takes the sum of two independent spreads.
    spread = (total["clk0"] + total["clk180"]) ** 0.5 if args.half else max(total.values()) ** 0.5
    print(f"threshold spread of one output {spread:.3f} deg rms, of a spacing {spread * 2 ** 0.5:.3f} deg rms")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
