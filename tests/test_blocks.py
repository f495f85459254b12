# ---------------------------------------------------------------------------
# test_blocks.py  block-deck readers on synthetic ngspice outputs
# ---------------------------------------------------------------------------
import copy
import json
import os
import shutil
import stat
import sys

import numpy as np
import pytest

import blocks_cases as cases
from dolstep import blocks
from dolstep.blocks import BlockError

VDD = cases.VDD
CASES = cases.CASES


def record(name, scale="time"):
    return blocks.load_record(CASES / name, scale)


def close(value, answer, tolerance=0.01):
    return abs(value - answer) <= tolerance * abs(answer)


# ---------------------------------------------------------------- committed cases

def test_cases_match_their_generator(tmp_path):
    cases.write_cases(tmp_path)
    for path in sorted(CASES.iterdir()):
        assert (tmp_path / path.name).read_text() == path.read_text(), path.name
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(p.name for p in CASES.iterdir())


# ---------------------------------------------------------------- clock

def test_clock_windows_read_back():
    figures = blocks.clock_figures(record("clock.txt"), VDD)
    assert close(figures["ph1_window_ns"], cases.PH1_WINDOW_NS)
    assert close(figures["ph2_window_ns"], cases.PH2_WINDOW_NS)


def test_clock_missing_edge_fails():
    data = record("clock.txt")
    data["v(ph2d)"] = np.zeros_like(data["v(ph2d)"])
    with pytest.raises(BlockError):
        blocks.clock_figures(data, VDD)


# ---------------------------------------------------------------- loops

@pytest.mark.parametrize("order", [4, 2])
def test_loop_timing_reads_back(order):
    figures = blocks.loop_figures(record(f"loop{order}.txt"), VDD)
    assert close(figures["first_decision_ns"], cases.FIRST_NS[order])
    assert close(figures["comparison_ns"], cases.PERIOD_NS[order])
    assert figures["decisions"] == cases.DECISIONS


def test_loop_twice_as_slow_shows():
    data = record("loop4.txt")
    phi = blocks.rising_edges(data, "v(phi)", VDD / 2)[0]
    # stretch time about the PHI edge, so every interval doubles
    data["time"] = phi + 2 * (data["time"] - phi)
    data["time"] = data["time"] - data["time"][0]
    figures = blocks.loop_figures(data, VDD)
    assert close(figures["comparison_ns"], 2 * cases.PERIOD_NS[4])
    assert close(figures["first_decision_ns"], 2 * cases.FIRST_NS[4])


def test_loop_wrong_sign_fails():
    data = record("loop4.txt")
    data["v(cmp_p)"], data["v(cmp_n)"] = data["v(cmp_n)"], data["v(cmp_p)"]
    with pytest.raises(BlockError, match="CMP_N"):
        blocks.loop_figures(data, VDD)


def test_loop_too_few_decisions_fails():
    data = record("loop4.txt")
    late = data["time"] > 20e-9
    data["v(cmp_p)"][late] = 0.0
    with pytest.raises(BlockError, match="decisions"):
        blocks.loop_figures(data, VDD)


@pytest.mark.parametrize("missing", [1, 9])
def test_loop_stalled_comparison_fails(missing):
    data = record("loop4.txt")
    edges = blocks.rising_edges(data, "v(cmp_p)", VDD / 2)
    gap = (data["time"] > edges[missing] - 0.2e-9) & (data["time"] < edges[missing + 1] - 0.2e-9)
    data["v(cmp_p)"][gap] = 0.0
    with pytest.raises(BlockError, match="comparison took"):
        blocks.loop_figures(data, VDD)


# ---------------------------------------------------------------- input capacitance

def test_input_cap_reads_back():
    figures = blocks.input_cap_figures(record("input_cap.txt"), VDD)
    assert close(figures["input_cap_ff"], cases.INPUT_CAP_FF)
    assert close(figures["input_cap_p_ff"], cases.INPUT_CAP_FF)
    assert close(figures["input_cap_n_ff"], cases.INPUT_CAP_FF)
    assert abs(figures["input_cap_rest_p_fc"]) < 1e-6


def test_input_cap_doubled_current_shows():
    data = record("input_cap.txt")
    data["i(vprobe_p)"] = 2 * data["i(vprobe_p)"]
    data["i(vprobe_n)"] = 2 * data["i(vprobe_n)"]
    assert close(blocks.input_cap_figures(data, VDD)["input_cap_ff"], 2 * cases.INPUT_CAP_FF)


def test_input_cap_swapped_probe_goes_negative():
    data = record("input_cap.txt")
    data["i(vprobe_p)"] = -data["i(vprobe_p)"]
    data["i(vprobe_n)"] = -data["i(vprobe_n)"]
    assert close(blocks.input_cap_figures(data, VDD)["input_cap_ff"], -cases.INPUT_CAP_FF)


def test_input_cap_without_step_fails():
    data = record("input_cap.txt")
    data["v(inp_pin)"] = np.full_like(data["v(inp_pin)"], 0.6025)
    with pytest.raises(BlockError, match="moved"):
        blocks.input_cap_figures(data, VDD)


# ---------------------------------------------------------------- offset

def test_offset_replays_the_bisection():
    log = blocks.read_log(CASES / "offset.log")
    figures = blocks.offset_figures(log["trials"], VDD)
    assert abs(figures["offset_mv"] - cases.OFFSET_MV) <= figures["offset_resolution_mv"]


def test_offset_of_other_sign_shows():
    trials = cases.offset_trials(-cases.OFFSET_MV)
    figures = blocks.offset_figures(trials, VDD)
    assert abs(figures["offset_mv"] + cases.OFFSET_MV) <= figures["offset_resolution_mv"]


def test_offset_failed_measure_fails():
    trials = cases.offset_trials()
    index, vd, _, vn = trials[7]
    trials[7] = (index, vd, -100.0, vn)
    with pytest.raises(BlockError, match="failed"):
        blocks.offset_figures(trials, VDD)


def test_offset_undecided_trial_fails():
    trials = cases.offset_trials()
    index, vd, _, _ = trials[3]
    trials[3] = (index, vd, 0.9, 0.9)
    with pytest.raises(BlockError, match="undecided"):
        blocks.offset_figures(trials, VDD)


def test_offset_missing_trial_fails():
    with pytest.raises(BlockError, match="trials"):
        blocks.offset_figures(cases.offset_trials()[:-1], VDD)


def test_offset_outside_the_bracket_fails():
    with pytest.raises(BlockError, match="bracket"):
        blocks.offset_figures(cases.offset_trials(offset_mv=-7.0), VDD)


# ---------------------------------------------------------------- noise

def noise_inputs():
    spectrum = record("noise.txt", "frequency")
    figures = blocks.read_log(CASES / "noise.log")["figures"]
    return spectrum, figures


def test_noise_reads_back():
    spectrum, figures = noise_inputs()
    result = blocks.noise_figures(spectrum, figures, VDD)
    assert close(result["noise_output_mv"], cases.NOISE_OUTPUT_MV)
    assert close(result["noise_mv"], cases.NOISE_OUTPUT_MV / cases.NOISE_GAIN)


def test_noise_half_gain_shows():
    spectrum, figures = noise_inputs()
    spectrum["inoise_spectrum"] = 2 * spectrum["inoise_spectrum"]
    figures = dict(figures, noise_gain=cases.NOISE_GAIN / 2)
    result = blocks.noise_figures(spectrum, figures, VDD)
    assert close(result["noise_mv"], 2 * cases.NOISE_OUTPUT_MV / cases.NOISE_GAIN)


def test_noise_zero_spectrum_fails():
    spectrum, figures = noise_inputs()
    spectrum["onoise_spectrum"] = np.zeros_like(spectrum["onoise_spectrum"])
    with pytest.raises(BlockError, match="zero"):
        blocks.noise_figures(spectrum, figures, VDD)


def test_noise_against_ngspice_total_fails():
    spectrum, figures = noise_inputs()
    figures = dict(figures, noise_onoise_total=2 * cases.NOISE_OUTPUT_MV * 1e-3)
    with pytest.raises(BlockError, match="ngspice"):
        blocks.noise_figures(spectrum, figures, VDD)


def test_noise_latch_not_in_reset_fails():
    spectrum, figures = noise_inputs()
    figures = dict(figures, noise_en_ltc_v=VDD)
    with pytest.raises(BlockError, match="EN_LTC"):
        blocks.noise_figures(spectrum, figures, VDD)


def test_noise_negative_gain_fails():
    spectrum, figures = noise_inputs()
    figures = dict(figures, noise_gain=-cases.NOISE_GAIN)
    with pytest.raises(BlockError, match="gain"):
        blocks.noise_figures(spectrum, figures, VDD)


# ---------------------------------------------------------------- charges

@pytest.mark.parametrize("order", [4, 2])
def test_level_charges_read_back(order):
    figures = blocks.charge_figures(record(f"charge{order}.txt"), order, VDD)
    for level in range(order):
        for index in range(3):
            answer = cases.level_charge(order, level, index)
            assert close(figures["level_charge_fc"][level][index], -answer)
            assert close(figures["level_charge_n_fc"][level][index], answer)


def test_level_charge_doubled_shows():
    data = record("charge4.txt")
    for tag in blocks.LEVEL_TAGS:
        for side in ("op", "on"):
            data[f"i(v{side}_{tag})"] = 2 * data[f"i(v{side}_{tag})"]
    figures = blocks.charge_figures(data, 4, VDD)
    assert close(figures["level_charge_fc"][3][1], -2 * cases.level_charge(4, 3, 1))


def test_level_charge_swapped_outputs_fail_the_sign_check():
    data = record("charge4.txt")
    for tag in blocks.LEVEL_TAGS:
        data[f"i(vop_{tag})"], data[f"i(von_{tag})"] = data[f"i(von_{tag})"], data[f"i(vop_{tag})"]
    results = expected_results()
    results["ota1"].update(blocks.charge_figures(data, 4, VDD))
    problems = blocks.check_signs(results)
    assert any("level_charge_fc holds charges of the wrong sign" in problem for problem in problems)
    assert any("level_charge_n_fc holds charges of the wrong sign" in problem for problem in problems)


def test_level_charge_unsettled_bias_fails():
    data = record("charge4.txt")
    later = data["time"] > blocks.SLOT_START + 2 * blocks.SLOT
    data["v(vbp_mid)"][later] += 0.01
    with pytest.raises(BlockError, match="settled"):
        blocks.charge_figures(data, 4, VDD)


def test_level_charge_missing_pulse_fails():
    data = record("charge4.txt")
    data["v(cmp_n)"] = np.zeros_like(data["v(cmp_n)"])
    with pytest.raises(BlockError, match="pulse"):
        blocks.charge_figures(data, 4, VDD)


# ---------------------------------------------------------------- virtual ground

def test_virtual_ground_reads_back():
    figures = blocks.virtual_ground_figures(record("virtual_ground.txt"), VDD)
    for stage in (1, 2):
        positive, negative = cases.DRIFT_MV_PER_US[stage]
        assert close(figures[f"vg{stage}_leak_mv_per_us"], positive - negative)
        assert close(figures[f"vg{stage}_leak_cm_mv_per_us"], (positive + negative) / 2)
        positive, negative = cases.DONE_CHARGE_FC[stage]
        assert close(figures[f"vg{stage}_done_charge_p_fc"], positive)
        assert close(figures[f"vg{stage}_done_charge_n_fc"], negative)
        assert close(figures[f"vg{stage}_done_charge_fc"], positive - negative)


def test_virtual_ground_swapped_sides_show():
    data = record("virtual_ground.txt")
    data["v(vg1p)"], data["v(vg1n)"] = data["v(vg1n)"], data["v(vg1p)"]
    data["i(vprobe1p)"], data["i(vprobe1n)"] = data["i(vprobe1n)"], data["i(vprobe1p)"]
    figures = blocks.virtual_ground_figures(data, VDD)
    positive, negative = cases.DRIFT_MV_PER_US[1]
    assert close(figures["vg1_leak_mv_per_us"], negative - positive)
    positive, negative = cases.DONE_CHARGE_FC[1]
    assert close(figures["vg1_done_charge_fc"], negative - positive)


def test_virtual_ground_switch_that_never_opens_fails():
    data = record("virtual_ground.txt")
    data["v(g2)"] = np.full_like(data["v(g2)"], VDD)
    with pytest.raises(BlockError, match="did not fall"):
        blocks.virtual_ground_figures(data, VDD)


# ---------------------------------------------------------------- logs and records

def test_log_with_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    shutil.copy(CASES / "mim.log", log)
    with log.open("a") as handle:
        handle.write(" meas ac unit find vdb(a) at=5meg failed!\n")
    with pytest.raises(BlockError, match="failed"):
        blocks.read_log(log)


@pytest.mark.parametrize("value", ["nan", "-inf", "", "5.0e-14x"])
def test_log_with_garbled_figure_fails(tmp_path, value):
    log = tmp_path / "run.log"
    log.write_text((CASES / "mim.log").read_text().replace("5.030000e-14", value))
    with pytest.raises(BlockError):
        blocks.read_log(log)


def test_log_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    text = (CASES / "mim.log").read_text()
    log.write_text(text.replace("Total", "figure mim_unit_f = 4e-14\nTotal"))
    with pytest.raises(BlockError, match="twice"):
        blocks.read_log(log)


def test_log_of_unfinished_run_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in (CASES / "mim.log").read_text().splitlines()
                             if "analysis time" not in line))
    with pytest.raises(BlockError, match="did not finish"):
        blocks.read_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BlockError, match="no run log"):
        blocks.read_log(tmp_path / "run.log")


def test_missing_figure_fails():
    with pytest.raises(BlockError, match="missing"):
        blocks.need({}, "mim_unit_f", "mim")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "charge4.txt"
    lines = (CASES / "charge4.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="unparsed"):
        blocks.load_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(BlockError, match="no such record"):
        blocks.load_record(tmp_path / "loop4.txt")


# ---------------------------------------------------------------- checks of the results file

def expected_results():
    return copy.deepcopy(cases.expected())


def test_expected_results_pass_the_checks():
    assert blocks.check_signs(expected_results()) == []


def test_non_number_fails_the_checks():
    results = expected_results()
    results["ota2"]["noise_mv"] = float("nan")
    assert blocks.check_signs(results)
    results = expected_results()
    results["ota1"]["level_charge_fc"][2][1] = None
    assert blocks.check_signs(results)


@pytest.mark.parametrize("finer", [1, 2, 3])
def test_levels_out_of_order_fail_the_checks(finer):
    results = expected_results()
    rows = results["ota1"]["level_charge_n_fc"]
    rows[finer - 1], rows[finer] = rows[finer], rows[finer - 1]
    assert any("does not fall" in problem for problem in blocks.check_signs(results))


@pytest.mark.parametrize("level, index", [(0, 0), (3, 2)])
def test_one_charge_of_the_wrong_sign_fails_the_checks(level, index):
    results = expected_results()
    rows = results["ota1"]["level_charge_fc"]
    rows[level][index] = -rows[level][index]
    assert any("wrong sign" in problem for problem in blocks.check_signs(results))


def test_equal_levels_fail_the_checks():
    results = expected_results()
    rows = results["ota2"]["level_charge_fc"]
    rows[1] = list(rows[0])
    assert any("does not fall" in problem for problem in blocks.check_signs(results))


@pytest.mark.parametrize("key", ["first_decision_ns", "comparison_ns", "noise_mv", "input_cap_ff"])
def test_non_positive_figure_fails_the_checks(key):
    results = expected_results()
    results["ota1"][key] = -results["ota1"][key]
    assert any(key in problem for problem in blocks.check_signs(results))


def test_missing_level_row_fails_the_checks():
    results = expected_results()
    results["ota1"]["level_charge_fc"].pop()
    assert any("rows" in problem for problem in blocks.check_signs(results))


# ---------------------------------------------------------------- whole command

FAKE_NGSPICE = """#!{python}
import os, shutil, sys
from pathlib import Path
cases = Path(os.environ["BLOCKS_CASES"])
deck = Path.cwd().name
if not Path("deck.sp").is_file():
    sys.exit(2)
for path in cases.glob(deck + ".*"):
    shutil.copy(path, "run.log" if path.suffix == ".log" else path.name)
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    copies = tmp_path / "cases"
    shutil.copytree(CASES, copies)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("BLOCKS_CASES", str(copies))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def compare(value, answer, path="blocks"):
    if isinstance(answer, dict):
        assert sorted(value) == sorted(answer), path
        for key in answer:
            compare(value[key], answer[key], f"{path}.{key}")
    elif isinstance(answer, list):
        assert len(value) == len(answer), path
        for index, (item, reference) in enumerate(zip(value, answer)):
            compare(item, reference, f"{path}[{index}]")
    elif isinstance(answer, str):
        assert value == answer, path
    else:
        assert abs(value - answer) <= 0.01 * abs(answer) + 1e-9, path


def test_command_writes_the_results_file(bench, capsys):
    out = bench / "blocks.json"
    assert blocks.main(["--out", str(out)]) == 0
    compare(json.loads(out.read_text()), cases.expected())
    printed = capsys.readouterr().out
    assert "charge4_level_charge_fc_3_mid = " in printed
    assert (bench / "run" / "noise" / "deck.sp").read_text().count(".option klu") == 0
    for deck in blocks.deck_list():
        assert "set num_threads=1" in (bench / "run" / deck.name / "deck.sp").read_text()


def test_command_with_a_failed_deck_writes_nothing(bench):
    (bench / "cases" / "loop2.log").unlink()
    out = bench / "blocks.json"
    assert blocks.main(["--out", str(out)]) == 1
    assert not out.exists()


def test_command_with_a_failed_measure_writes_nothing(bench):
    log = bench / "cases" / "mim.log"
    log.write_text(log.read_text() + " meas ac unit find vdb(a) at=5meg failed!\n")
    out = bench / "blocks.json"
    assert blocks.main(["--out", str(out)]) == 1
    assert not out.exists()


def test_command_with_a_wrong_sign_writes_nothing(bench):
    record_path = bench / "cases" / "charge2.txt"
    lines = record_path.read_text().splitlines()
    names = lines[0].split()
    swapped = [names.index("i(vop_mid)"), names.index("i(von_mid)")]
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[swapped[0]], row[swapped[1]] = row[swapped[1]], row[swapped[0]]
    record_path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    out = bench / "blocks.json"
    assert blocks.main(["--out", str(out)]) == 1
    assert not out.exists()


def test_command_outside_a_bench_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert blocks.main(["--out", str(tmp_path / "blocks.json")]) == 1


def test_command_without_ngspice_fails(bench, monkeypatch):
    monkeypatch.setenv("PATH", str(bench / "empty"))
    out = bench / "blocks.json"
    assert blocks.main(["--out", str(out)]) == 1
    assert not out.exists()
