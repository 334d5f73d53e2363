from pathlib import Path

import pytest

from sampling_clock import ngspice
from sampling_clock.ngspice import NgspiceError

CASES = Path(__file__).parent / "cases"


def deck(tmp_path, lines, name="deck", threads=True):
    control = [".control", *(["set num_threads=1"] if threads else []), *lines, ".endc", ".end"]
    text = "\n".join(["runner test", "V1 a 0 1.8", "R1 a b 1k", "R2 b 0 2k", *control]) + "\n"
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    return path


# LOG VALUES
def test_values_read_the_last_of_each_name():
    text = (CASES / "ngspice_values.log").read_text()
    found = ngspice.values(text, ["loop_on", "fb_threshold", "ring_3"])
    assert found == {"loop_on": pytest.approx(3.8e-7), "fb_threshold": pytest.approx(0.7691725),
                     "ring_3": pytest.approx(7.2e8)}


def test_values_read_a_meas_line_without_its_window():
    text = (CASES / "ngspice_values.log").read_text()
    assert ngspice.value(text, "vddc_level") == pytest.approx(1.538345)
    assert ngspice.value(text, "supply_current") == pytest.approx(-8.213993e-3)


def test_values_keep_names_apart():
    with pytest.raises(NgspiceError, match="no loop_on"):
        ngspice.value("loop_on_x = 1.0\nx_loop_on = 2.0\n", "loop_on")


def test_values_name_every_missing_one():
    with pytest.raises(NgspiceError, match="no ring_9, loop_off"):
        ngspice.values((CASES / "ngspice_values.log").read_text(), ["ring_3", "ring_9", "loop_off"])


@pytest.mark.parametrize("line", ["loop_on = nan-ish", "loop_on =", "loop_on = failed", "loop_on = nan",
                                  "loop_on = inf"])
def test_values_refuse_a_garbled_or_failed_line(line):
    with pytest.raises(NgspiceError, match="loop_on"):
        ngspice.value(f"loop_on = 1.0\n{line}\n", "loop_on")
    with pytest.raises(NgspiceError, match="loop_on"):
        ngspice.value(f"{line}\nloop_on = 1.0\n", "loop_on")


def test_values_refuse_a_missing_log():
    with pytest.raises(NgspiceError):
        ngspice.value("", "loop_on")


# LOG CHECKS
def test_a_clean_log_has_no_faults():
    assert ngspice.faults((CASES / "ngspice_values.log").read_text()) == []


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut",
    "loop_failed: no feedback edge after the start",
    "ngspice-45 done, simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-21: trouble with node \"a\"",
    "doAnalyses: TRAN: iteration limit reached",
    "Warning: source stepping failed",
    "ring_3 = failed",
    "ERROR: matrix is singular",
])
def test_every_fault_line_voids_the_log(line):
    text = (CASES / "ngspice_values.log").read_text() + line + "\n"
    assert ngspice.faults(text) == [line.strip()]


def test_a_bench_may_tolerate_a_stepping_warning():
    text = "Warning: source stepping failed\nNote: Transient op started\n"
    assert ngspice.faults(text, ("Warning: source stepping failed",)) == []


# PROGRESS
def test_progress_reads_the_last_whole_reference_value():
    assert ngspice.progress((CASES / "ngspice_progress.log").read_text()) == pytest.approx(2.4124e-6)


def test_progress_is_none_before_the_first_report():
    assert ngspice.progress("Circuit: sampling clock loop\n\nInitial Transient Solution\n") is None
    assert ngspice.progress("") is None


def test_report_states_the_simulated_time_against_the_end(tmp_path, capsys):
    log = tmp_path / "loop.log"
    log.write_bytes((CASES / "ngspice_progress.log").read_bytes())
    ngspice.report("loop", log, 0.0, 3.2e-6)
    message = capsys.readouterr().err
    assert "loop: 2.412 of 3.200 us simulated (75 %)" in message
    ngspice.report("loop", tmp_path / "missing.log", 0.0, 3.2e-6)
    assert "loop: running" in capsys.readouterr().err


# RUNS
def test_run_returns_the_log_and_its_values(tmp_path):
    path = deck(tmp_path, ["op", "let middle = v(b)", "echo middle = $&middle"])
    done = ngspice.run(path)
    assert ngspice.value(done.log, "middle") == pytest.approx(1.2)
    assert done.cpu_seconds >= 0 and done.wall_seconds > 0
    assert (tmp_path / "deck.log").read_text() == done.log


def test_run_refuses_a_deck_without_one_thread(tmp_path):
    with pytest.raises(NgspiceError, match="num_threads"):
        ngspice.run(deck(tmp_path, ["op"], threads=False))


def test_a_crash_voids_the_run(tmp_path):
    path = deck(tmp_path, ["op"])
    path.write_text(path.read_text().replace("R2 b 0 2k", "X1 b 0 nosuchcell"))
    with pytest.raises(NgspiceError, match="ngspice failed on deck.sp"):
        ngspice.run(path)


def test_a_failed_meas_voids_the_run(tmp_path):
    path = deck(tmp_path, ["tran 1n 10n", "meas tran crossing when v(b)=5 rise=1"])
    with pytest.raises(NgspiceError):
        ngspice.value(ngspice.run(path).log, "crossing")


def test_a_failed_check_voids_the_run(tmp_path):
    path = deck(tmp_path, ["op", "if v(b) > 1", "  echo loop_failed: planted failure", "  quit", "end"])
    with pytest.raises(NgspiceError, match="planted failure"):
        ngspice.run(path)


def test_a_long_run_reports_its_progress(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    path = deck(tmp_path, ["tran 1n 0.4m"])
    path.write_text(path.read_text().replace("V1 a 0 1.8", "V1 a 0 SIN(0 1 1e6)"))
    done = ngspice.run(path, end_s=0.4e-3, report_seconds=0.5)
    message = capsys.readouterr().err
    assert "deck: " in message and "of 400.000 us simulated" in message
    assert ngspice.progress(done.log) <= 0.4e-3


def test_standalone_folder_runs_one_thread_under_hspice_binning(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    ngspice.standalone_init(tmp_path / "run")
    init = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init and "set ngbehavior=hsa" in init
    header = ngspice.standalone_header("ss", 1.71, 85)
    assert header.splitlines()[1:] == [".temp 85", ".param vdd=1.71"]
    assert header.startswith(".lib ") and header.splitlines()[0].endswith("sky130.lib.spice ss")


def test_a_deck_runs_in_the_given_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    path = deck(tmp_path, ["op", "let middle = v(b)", "wrdata table.txt middle"])
    ngspice.run(path, folder)
    assert (folder / "deck.log").exists() and (folder / "table.txt").exists()
