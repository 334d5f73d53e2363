from pathlib import Path

import numpy as np
import pytest

from sampling_clock import supply, waveform
from sampling_clock.supply import SupplyError, edge_delays, modulation, pushing, settings

CASES = Path(__file__).resolve().parent / "cases"
VCO = 1.44e9
RIPPLE = 10e6


# SYNTHETIC CLOCKS

def vco_edges(stop=400e-9, deviation=0.0, settling=0.0):
    """Rising edges of an oscillator at VCO Hz whose frequency moves by deviation * cos(2 pi RIPPLE t), and starts
    settling higher by the given share with a 50 ns time constant."""
    fine = np.arange(0, stop, 0.5e-12)
    phase = VCO * fine + deviation / (2 * np.pi * RIPPLE) * np.sin(2 * np.pi * RIPPLE * fine)
    phase += settling * VCO * 50e-9 * (1 - np.exp(-fine / 50e-9))
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, fine)


def output_edges(reference, amplitude, delay=300e-12, phase=0.0):
    edges = reference[::2] + delay
    return edges + amplitude * np.sin(2 * np.pi * RIPPLE * edges + phase)


# EDGE MODULATION

def test_modulation_reads_peak_to_peak():
    times = np.linspace(0, 300e-9, 400)
    values = 2.5e-12 * np.sin(2 * np.pi * RIPPLE * times + 0.4) + 1e-9
    assert modulation(times, values, RIPPLE)["pp"] == pytest.approx(5e-12, rel=1e-3)


def test_modulation_separates_drift():
    times = np.linspace(0, 300e-9, 400)
    values = 1e-12 * np.cos(2 * np.pi * RIPPLE * times) + 4e-12 * times / 300e-9
    fit = modulation(times, values, RIPPLE)
    assert fit["pp"] == pytest.approx(2e-12, rel=1e-3)
    assert fit["drift"] == pytest.approx(4e-12, rel=1e-3)


def test_delay_modulation_of_a_divided_clock():
    reference = vco_edges()
    for amplitude in (1e-12, 3e-12):
        at, delay = edge_delays(reference, output_edges(reference, amplitude))
        assert modulation(at, delay, RIPPLE)["pp"] == pytest.approx(2 * amplitude, rel=0.01)


def test_unlocked_divider_fails():
    reference = vco_edges()
    ring = np.arange(1e-9, 390e-9, 2.2 / VCO)
    with pytest.raises(SupplyError, match="not locked"):
        edge_delays(reference, ring)


def test_short_record_fails():
    times = np.linspace(0, 150e-9, 200)
    with pytest.raises(SupplyError, match="ripple periods"):
        modulation(times, np.zeros_like(times), RIPPLE)


def test_nan_fails():
    times = np.linspace(0, 300e-9, 200)
    values = np.zeros_like(times)
    values[50] = np.nan
    with pytest.raises(SupplyError):
        modulation(times, values, RIPPLE)


# PUSHING

@pytest.mark.parametrize("deviation", [2e5, -2e5])
def test_pushing_keeps_its_sign(deviation):
    # a start-up drift 40 times the modulation, shared by both oscillators
    rippled = vco_edges(deviation=deviation, settling=5e-3)
    clean = vco_edges(settling=5e-3)
    carrier, sensitivity = pushing(rippled[rippled > 60e-9], clean[clean > 60e-9], RIPPLE, 9e-3)
    assert carrier == pytest.approx(VCO, rel=2e-3)
    assert sensitivity.real == pytest.approx(deviation / 9e-3, rel=0.01)
    assert abs(sensitivity.imag) < 0.01 * abs(sensitivity.real)


# WHOLE TABLE

def tables(folder, amplitudes, deviation=2e5, stop=320e-9, step=4e-12):
    """wrdata tables as the two supply decks write them, with each output's delay modulated by its own amplitude."""
    time = np.arange(0, stop, step)
    phase_a = VCO * time
    phase_b = VCO * time + deviation / (2 * np.pi * RIPPLE) * np.sin(2 * np.pi * RIPPLE * time)
    write(folder / "vco.txt", time, {"v(vco_p_b)": 0.6 + 0.8 * np.sin(2 * np.pi * phase_b),
                                      "v(vco_n_b)": 0.6 - 0.8 * np.sin(2 * np.pi * phase_b),
                                      "v(vco_p_c)": 0.6 + 0.8 * np.sin(2 * np.pi * phase_a),
                                      "v(vco_n_c)": 0.6 - 0.8 * np.sin(2 * np.pi * phase_a)})
    columns = {
        "v(vco_p_a)": 0.6 + 0.8 * np.sin(2 * np.pi * phase_a),
        "v(vco_n_a)": 0.6 - 0.8 * np.sin(2 * np.pi * phase_a),
        "v(vddc_a)": 1.5 + 1e-3 * np.cos(2 * np.pi * RIPPLE * time),
    }
    for index, name in enumerate(waveform.PHASES):
        delay = 300e-12 + amplitudes[name] * np.sin(2 * np.pi * RIPPLE * time)
        columns[f"v({name}_a)"] = 0.9 + 0.9 * np.tanh(8 * np.sin(2 * np.pi * (VCO / 2 * (time - delay) - index / 4)))
    write(folder / "edges.txt", time, columns)
    return folder / "edges.txt", folder / "vco.txt"


def write(path, time, columns):
    with open(path, "w") as output:
        output.write("time " + " ".join(columns) + "\n")
        np.savetxt(output, np.column_stack([time] + list(columns.values())), fmt="%.9e")


@pytest.mark.parametrize("order", [(1e-12, 4e-12), (4e-12, 1e-12)])
def test_worst_edge_in_either_order(tmp_path, order):
    amplitudes = {"clk0": order[0], "clk90": order[1], "clk180": 0.5e-12, "clk270": 0.5e-12}
    figures = supply.analyse(*tables(tmp_path, amplitudes), 1.8, start=20e-9, twin_start=20e-9)
    assert figures["edge_worst_pp_ps"] == pytest.approx(8.0, rel=0.05)
    assert figures["edge_pp_ps"]["clk0_rise"] == pytest.approx(2e12 * order[0], rel=0.05)
    assert figures["edge_pp_ps"]["clk90_fall"] == pytest.approx(2e12 * order[1], rel=0.05)
    assert figures["vco_pushing_mhz_per_v"] == pytest.approx(2e5 / 9e-3 / 1e6, rel=0.02)
    assert figures["vddc_ripple_pp_mv"] == pytest.approx(2.0, rel=0.02)


def test_garbled_table_fails(tmp_path):
    edges, vco = tables(tmp_path, dict.fromkeys(waveform.PHASES, 1e-12))
    with pytest.raises(waveform.MeasurementError):
        supply.analyse(edges, CASES / "wrdata_garbled.txt", 1.8)
    with pytest.raises(waveform.MeasurementError):
        supply.analyse(CASES / "wrdata_garbled.txt", vco, 1.8)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waveform.MeasurementError):
        supply.analyse(tmp_path / "absent.txt", tmp_path / "absent_too.txt", 1.8)


# HEADER

def test_settings_from_a_signoff_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert settings("* ss\n.include models.spice\n.temp 85\n.param vdd=1.71\n") == ("ss", 1.71, 85.0)


def test_settings_from_a_standalone_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert settings(".lib /opt/pdk/x.lib.spice ff\n.temp -40\n.param vdd=1.89\n") == ("ff", 1.89, -40.0)


@pytest.mark.parametrize("header", [".lib x.lib nokit\n.temp 27\n.param vdd=1.8\n", "* tt\n.temp 27\n", ""])
def test_bad_header_fails(monkeypatch, header):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SupplyError):
        settings(header)
