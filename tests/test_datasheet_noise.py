import numpy
import pytest

from sampling_clock import noise, noise_table


def result():
    frequency = numpy.logspace(4, numpy.log10(2e7), 400)
    decades = numpy.log10(frequency / 1e4)
    return {
        "frequency_hz": frequency,
        "phase_noise_dbc_hz": {"vco": -100 - 20 * decades, "pump": -110 - 10 * decades},
        "total_dbc_hz": -99 - 15 * decades,
        "jitter_by_source_ps": {"vco": 0.4, "pump": 0.7},
        "jitter_rms_ps": 0.806,
    }


def rows(text):
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("   * - "):
            found[line[7:]] = [entry[7:] for entry in lines[index + 1:index + 6]]
    return found


def test_levels_by_source_at_each_offset():
    table = rows(noise_table.table(result(), "test run", "command"))
    assert table["VCO"] == ["-100.0", "-120.0", "-140.0", "-160.0", "0.400"]
    assert table["pump"] == ["-110.0", "-120.0", "-130.0", "-140.0", "0.700"]
    assert table["total"] == ["-99.0", "-114.0", "-129.0", "-144.0", "0.806"]


def test_header_names_run():
    text = noise_table.table(result(), "test run of abc1234", "python3 -m sampling_clock.noise_table x")
    assert text.splitlines()[:3] == [".. Generated file, do not edit.",
                                     ".. Made by: python3 -m sampling_clock.noise_table x", ".. From test run of abc1234."]


def test_offset_outside_band_fails():
    with pytest.raises(noise.NoiseError):
        noise_table.level_at(result(), "vco", 1e3)


def test_unlabelled_source_fails():
    broken = result()
    broken["phase_noise_dbc_hz"]["ring"] = broken["total_dbc_hz"]
    with pytest.raises(noise.NoiseError, match="ring"):
        noise_table.table(broken, "test run", "command")


def test_missing_run_folder_fails(tmp_path):
    assert noise_table.main([str(tmp_path / "nothing"), "--label", "x", "--out", str(tmp_path / "out")]) == 1
