from pathlib import Path

import pytest

from sampling_clock import crossings, model
from sampling_clock.crossings import Corner, CrossingError

CASES = Path(__file__).resolve().parent / "cases"
SIGNOFF = {
    "tt": Corner("tt", 1.8, 27),
    "ss": Corner("ss", 1.71, 85, "high", "high"),
    "ff": Corner("ff", 1.89, -40, "low", "low"),
}


# CORNER CHOICE

def test_crossings_of_the_locked_corners():
    chosen = crossings.choose_crossings(crossings.signoff_corners())
    assert chosen == {
        "ss_cold": Corner("ss", 1.71, -40, "high", "high"),
        "ff_hot": Corner("ff", 1.71, 85, "low", "low"),
        "ss_rc_low": Corner("ss", 1.71, 85, "low", "low"),
        "ff_rc_high": Corner("ff", 1.89, -40, "high", "high"),
    }


def test_crossings_set_passives_against_the_transistors_in_both_orders():
    swapped = dict(SIGNOFF, ss=Corner("ss", 1.71, 85, "low", "low"), ff=Corner("ff", 1.89, -40, "high", "high"))
    chosen = crossings.choose_crossings(swapped)
    assert (chosen["ss_rc_low"].res, chosen["ss_rc_low"].cap) == ("high", "high")
    assert (chosen["ff_rc_high"].res, chosen["ff_rc_high"].cap) == ("low", "low")
    assert (chosen["ss_cold"].res, chosen["ff_hot"].res) == ("low", "high")


def test_crossings_take_the_range_ends_whichever_corner_holds_them():
    moved = dict(SIGNOFF, tt=Corner("tt", 1.62, 125))
    chosen = crossings.choose_crossings(moved)
    assert chosen["ss_cold"].temp == -40
    assert (chosen["ff_hot"].temp, chosen["ff_hot"].vdd) == (125, 1.62)


def test_no_crossing_repeats_a_signoff_corner():
    chosen = crossings.choose_crossings(SIGNOFF)
    assert not set(chosen.values()) & set(SIGNOFF.values())


def test_crossings_need_slow_and_fast_corners_with_different_passives():
    with pytest.raises(CrossingError, match="no ff"):
        crossings.choose_crossings({"tt": SIGNOFF["tt"], "ss": SIGNOFF["ss"]})
    with pytest.raises(CrossingError, match="same passives"):
        crossings.choose_crossings(dict(SIGNOFF, ff=Corner("ff", 1.89, -40, "high", "high")))


def test_signoff_corners_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\n')
    with pytest.raises(CrossingError, match="incomplete"):
        crossings.signoff_corners(path)
    path.write_text("[[corner]\n")
    with pytest.raises(CrossingError):
        crossings.signoff_corners(path)


def test_hold_pairs_calibrate_cold_and_hold_hot_at_low_supply():
    chosen = crossings.choose_crossings(SIGNOFF)
    every = {**SIGNOFF, **chosen}
    for cold, hot in crossings.hold_pairs(SIGNOFF, chosen).values():
        assert every[cold].process == every[hot].process
        assert (every[cold].temp, every[hot].temp) == (-40, 85)
        assert every[hot].vdd == 1.71


# HEADER AND DECKS

def test_header_takes_the_passive_corner_apart_from_the_transistors(tmp_path):
    text = crossings.header(Corner("ff", 1.71, 85, "high", "low"))
    assert "parameters_fet_ff.spice" in text and "parameters_res_high.spice" in text
    assert "parameters_cap_low.spice" in text and "rescap/res_high__cap_low.spice" in text
    assert ".temp 85" in text and ".param vdd=1.71" in text
    assert "res_typical__cap_typical.spice" in crossings.header(Corner("tt", 1.8, 27))
    with pytest.raises(CrossingError, match="not low, nom or high"):
        crossings.header(Corner("ff", 1.71, 85, "max", "low"))
    with pytest.raises(CrossingError, match="no transistor corner 'nokit'"):
        crossings.header(Corner("nokit", 1.8, 27))


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    """A project root with the one netlist that the block case includes, so the test needs no build."""
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/bias.spice").write_text(".subckt bias\n.ends\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    return tmp_path


def test_block_deck_takes_the_crossing(netlists):
    text = (CASES / "crossings_block.sp").read_text()
    deck = crossings.block_deck(text, Corner("ss", 1.71, -40, "high", "high"), vddc=1.452)
    assert deck.splitlines()[0] == "small block testbench"
    assert ".param vsup=1.71 tcorner=-40" in deck
    assert ".param vddc=1.452 vdd_step=0" in deck
    assert "sky130.lib.spice" not in deck and "parameters_res_nom" not in deck
    assert f".include {netlists / 'build/netlist/bias.spice'}" in deck


def test_block_deck_refuses_what_it_cannot_set(netlists):
    text = (CASES / "crossings_block.sp").read_text()
    with pytest.raises(CrossingError, match="no vddc level"):
        crossings.block_deck(text, SIGNOFF["ss"])
    without_lib = "\n".join(line for line in text.splitlines() if not line.startswith(".lib"))
    with pytest.raises(CrossingError, match="0 kit .lib lines"):
        crossings.block_deck(without_lib, SIGNOFF["ss"], vddc=1.45)


def test_signoff_deck_sets_the_band_and_the_root():
    text = (CASES / "crossings_deck.sp").read_text()
    deck = crossings.signoff_deck(text, SIGNOFF["ff"], [".include cells.spice"], band=3)
    assert ".param band = 3" in deck and "vdd <" not in deck
    assert f".include {crossings.ROOT}/spice/coil.spice" in deck
    lines = deck.splitlines()
    assert lines[0] == "small deck in the form sign-off runs"
    assert lines.index(".include cells.spice") > lines.index(".param vdd=1.89")
    with pytest.raises(CrossingError, match="single '.param band'"):
        crossings.signoff_deck("title\nVdd VDD 0 1\n", SIGNOFF["ff"], [], band=3)
    with pytest.raises(CrossingError, match="title"):
        crossings.signoff_deck(".param band = 1\n", SIGNOFF["ff"], [])


# FIGURES

def test_read_figures_from_a_log():
    figures, troubles = crossings.read_figures((CASES / "crossings_vco.txt").read_text())
    assert figures["f_low_ghz"] == pytest.approx(1.221283)
    assert figures["lock_band"] == 1
    assert figures["icell"] == pytest.approx(2.4365e-5)
    assert troubles == []
    assert crossings.missing_figures(figures, crossings.BENCH_BY_NAME["vco"].required) == []


def test_refused_and_garbled_figures_fail():
    figures, troubles = crossings.read_figures((CASES / "crossings_refused.txt").read_text())
    assert "kvco_mhz_per_v" not in figures
    assert any("no figure" in line for line in troubles)
    assert any("holds no number" in line for line in troubles)
    assert "failed = 1" in troubles
    assert crossings.missing_figures(figures, crossings.BENCH_BY_NAME["vco"].required) == [
        "lock_band", "lock_vctrl_v", "kvco_mhz_per_v", "start_us"]
    _, troubles = crossings.read_figures("x_ghz = nan\n")
    assert troubles == ["'x_ghz = nan' is not finite"]


def test_missing_figures_take_either_name():
    assert crossings.missing_figures({"lock_low_below_ghz": 0.4}, [("lock_low_ghz", "lock_low_below_ghz")]) == []
    assert crossings.missing_figures({}, [("lock_low_ghz", "lock_low_below_ghz"), "a"]) == [
        "lock_low_ghz or lock_low_below_ghz", "a"]


def test_verdicts_judge_both_bounds():
    limits = {"window.delay_ns": [(0.7, 1.4, "phase_window_delay")], "vco.f_high_ghz": [(1.47, None, "vco_high")]}
    assert crossings.verdicts("window", {"delay_ns": 1.45}, limits)[0][3] == "miss"
    assert crossings.verdicts("window", {"delay_ns": 0.65}, limits)[0][3] == "miss"
    assert crossings.verdicts("window", {"delay_ns": 1.0}, limits)[0][3] == "met"
    rows = crossings.verdicts("vco", {"f_high_ghz": 1.46}, limits)
    assert rows == [("f_high_ghz", 1.46, "at least 1.47 (vco_high)", "miss")]
    assert crossings.verdicts("vco", {"f_low_ghz": 1.2}, limits) == []


def test_spec_limits_read_the_locked_rows():
    limits = crossings.spec_limits()
    assert limits["window.delay_ns"] == [(0.7, 1.4, "phase_window_delay")]
    assert limits["vco.f_low_ghz"] == [(None, 1.41, "vco_low")]
    assert "ilfd.trim_code" in limits and "model.jitter_rms_ps" not in limits


# RESULTS FILE

def test_results_file_read_back():
    runs = crossings.read_results(CASES / "crossings_results.txt")
    window = runs[("ss_cold", "window")]
    assert window["status"] == "ran" and window["figures"]["delay_ns"] == pytest.approx(1.44964)
    assert window["verdicts"] == [("delay_ns", 1.44964, "at most 1.4 (phase_window_delay)", "miss")]
    assert runs[("ff_hot", "vco")]["failures"] == ["no value for start_us"]


def test_results_file_cut_or_garbled_fails():
    with pytest.raises(CrossingError, match="no status line"):
        crossings.read_results(CASES / "crossings_results_cut.txt")
    with pytest.raises(CrossingError, match="holds no number"):
        crossings.read_results(CASES / "crossings_results_garbled.txt")
    with pytest.raises(CrossingError, match="cannot be read"):
        crossings.read_results(CASES / "crossings_absent.txt")


def test_result_lines_read_back(tmp_path):
    result = {"figures": {"delay_ns": 1.2}, "troubles": [], "notes": ["a note"], "cpu_s": 3.0}
    limits = {"window.delay_ns": [(0.7, 1.4, "phase_window_delay")]}
    path = tmp_path / "results.txt"
    path.write_text("\n".join(crossings.result_lines("ss_cold", SIGNOFF["ss"], "window", result, limits)) + "\n")
    run = crossings.read_results(path)[("ss_cold", "window")]
    assert run["verdicts"][0][3] == "met" and run["status"] == "ran" and run["cpu_s"] == 3.0
    result["troubles"] = ["no value for delay_ns"]
    path.write_text("\n".join(crossings.result_lines("ss_cold", SIGNOFF["ss"], "window", result, limits)) + "\n")
    assert crossings.read_results(path)[("ss_cold", "window")]["status"] == "failed"


# HELD CALIBRATION

def test_held_loop_at_its_own_corner_is_the_lock_point():
    params = model.Params.from_json(CASES / "params_ss.json")
    figures, trouble = crossings.held_loop(params, params)
    assert trouble is None
    vctrl, _ = params.lock_point()
    assert figures["vctrl_held_v"] == pytest.approx(vctrl)
    assert figures["vctrl_held_run_v"] == pytest.approx(vctrl, abs=0.01)
    unity, margin = model.loop_figures(params)
    assert figures["bandwidth_held_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert figures["phase_margin_held_deg"] == pytest.approx(margin, abs=0.05)


def test_held_loop_reports_a_band_that_misses():
    cold = model.Params.from_json(CASES / "params_ff.json")
    hot = model.Params.from_json(CASES / "params_ss.json")
    figures, trouble = crossings.held_loop(cold, hot)
    assert figures["cold_band"] != figures["hot_band"]
    assert "misses 1.440 GHz" in trouble
    assert "vctrl_held_v" not in figures


def test_tables_keep_the_text_above_the_marker(tmp_path):
    document = tmp_path / "crossings.rst"
    document.write_text("Crossings\n=========\n\nOur notes.\n\n" + crossings.MARKER + "\n\nold table\n")
    crossings.write_tables(CASES / "crossings_results.txt", document, "abcdef12")
    text = document.read_text()
    assert text.startswith("Crossings\n=========\n\nOur notes.\n\n" + crossings.MARKER)
    assert "old table" not in text and "(commit abcdef12)" in text
    assert "1.4496 (miss, at most 1.4 (phase_window_delay))" in text
    assert "no value for start_us" in text
    with pytest.raises(CrossingError, match="no status line"):
        crossings.write_tables(CASES / "crossings_results_cut.txt", document, "abcdef12")


def test_plan_orders_jobs_and_their_needs():
    chosen = crossings.choose_crossings(SIGNOFF)
    holds = crossings.hold_pairs(SIGNOFF, chosen)
    jobs = crossings.plan_jobs(["ss_cold"], holds, crossings.BENCHES, ["ss", "ss_cold"], ["ss_cold"])
    by_name = {(job.crossing, job.bench): job for job in jobs}
    assert by_name[("ss_cold", "ilfd")].needs == (("ss_cold", "vco"),)
    assert by_name[("ss_cold", "outbuf")].needs == (("ss_cold", "vddc"),)
    assert by_name[("ss_cold", "supply")].needs == (("ss_cold", "model"), ("ss_cold", "model_long_start"))
    assert by_name[("ss_hold", "hold")].needs == (
        ("ss_cold", "model"), ("ss_cold", "model_long_start"), ("ss", "model"), ("ss", "model_long_start"))
    assert min(jobs, key=lambda job: job.priority).bench == "vco"
    assert by_name[("ss_cold", "vco")].priority < by_name[("ss_cold", "ilfd")].priority


def test_held_run_needs_two_whole_fits(tmp_path):
    (tmp_path / "ss" / "model").mkdir(parents=True)
    (tmp_path / "ss" / "model" / "params.json").write_text((CASES / "params_ss.json").read_text())
    result = crossings.hold_job(tmp_path / "ss_cold" / "model", tmp_path / "ss" / "model", tmp_path / "ss_hold" / "hold")
    assert result["troubles"] == [f"not run: no whole fit under {tmp_path / 'ss_cold'}"]
    assert crossings.fitted_params(tmp_path / "ss") == tmp_path / "ss" / "model" / "params.json"
    assert crossings.fitted_params(tmp_path / "ff") is None


def test_tables_judge_a_figure_its_run_left_unjudged(tmp_path):
    results = tmp_path / "results.txt"
    results.write_text("ff_hot\tsupply\tfigure\tsupply_dj_pp_ps\t12.5\nff_hot\tsupply\tstatus\tran\n"
                       "ss\tsupply\tfigure\tsupply_dj_pp_ps\t8.5\nss\tsupply\tstatus\tran\n")
    document = tmp_path / "crossings.rst"
    crossings.write_tables([results], document, "abcdef12")
    text = document.read_text()
    assert "12.5 (miss, at most 10 (supply_dj))" in text
    assert "8.5 (met, at most 10 (supply_dj))" in text


def test_deck_lock_hold_and_refigured_fit_are_planned(tmp_path):
    chosen = crossings.choose_crossings(SIGNOFF)
    holds = crossings.hold_pairs(SIGNOFF, chosen)
    jobs = crossings.plan_jobs([], {}, (), figures=["ss_cold"], deck_lock=["ss_hold"], pairs=holds,
                               long_settle=["ss_cold"])
    assert [(job.crossing, job.bench) for job in jobs] == [
        ("ss_cold", "supply_long_settle"), ("ss_cold", "model_figures"), ("ss_hold_deck_lock", "hold")]
    jobs = jobs[1:]
    assert ("ss_cold", "model_long_start") in jobs[1].needs and ("ss", "model") in jobs[1].needs
    (tmp_path / "results.txt").write_text((CASES / "crossings_results.txt").read_text())
    assert crossings.deck_figure(tmp_path, "ss_cold", "window", "delay_ns") == pytest.approx(1.44964)
    assert crossings.deck_figure(tmp_path, "ss_cold", "ilfd", "lock_high_ghz") is None
    result = crossings.figures_job(tmp_path / "ff", tmp_path / "ff" / "model_figures")
    assert result["troubles"] == [f"not run: no fit under {tmp_path / 'ff'}"]


def test_long_start_run_lengthens_only_the_run():
    seen = {}

    class Blocks:
        @staticmethod
        def vco_start_run(runs, trim, band, vctrl, settled, stop=320e-9):
            seen.update(args=(runs, trim, band, vctrl, settled), stop=stop)
            return 1.0, 2.0, 3.0

    run = crossings.long_start_run(Blocks, 640e-9)
    assert run("runs", 8, 2, 0.9, 1.44e9) == (1.0, 2.0, 3.0)
    assert seen == {"args": ("runs", 8, 2, 0.9, 1.44e9), "stop": 640e-9}
