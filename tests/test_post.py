# ---------------------------------------------------------------------------
# test_post.py  whole-core record figures on synthetic records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from dolstep import measure, post
from dolstep.records import RecordError, read_wrdata

from test_measure import ideal_first_integrator

PERIOD = post.PERIOD
RESET = 2
CYCLES = 16
VDD = 1.8
NAMES = ["v(clk)", "v(vinp)", "v(vinn)", "v(xdut.y)", "v(xdut.vo1p)", "v(xdut.vo1n)",
         "v(xdut.vo2p)", "v(xdut.vo2n)", "v(xdut.xint1.vgp)", "v(xdut.xint1.vgn)",
         "v(xdut.done1)", "v(xdut.done2)", "v(xdut.ph2)"]


def write_record(path, vin, done_ns=50.0, skip_done=None, v2_feedback=True, idle_droop=0.0):
    bits, v1, v2 = ideal_first_integrator(vin, CYCLES, v2_feedback=v2_feedback)
    time = np.arange(0.0, (RESET + CYCLES + 1) * PERIOD, 0.1e-9)
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns["v(vinp)"][:] = 0.9 + vin / 2
    columns["v(vinn)"][:] = 0.9 - vin / 2
    columns["v(xdut.xint1.vgp)"][:] = 0.6
    columns["v(xdut.xint1.vgn)"][:] = 0.6
    y = np.full_like(time, VDD)
    vo1 = np.zeros_like(time)
    vo2 = np.zeros_like(time)
    done = np.zeros_like(time)
    for n in range(1, CYCLES + 1):
        start = (RESET + n - 1) * PERIOD
        y[time >= start + 60e-9] = VDD if bits[n - 1] > 0 else 0.0
        phase = start + PERIOD / 2
        if n != skip_done:
            done[(time >= phase + done_ns * 1e-9) & (time < start + PERIOD)] = VDD
        vo1[time >= phase + done_ns * 1e-9] = v1[n]
        # the idle Phi1 that follows, where the CMFB refresh shrinks Vo1
        idle = (time >= start + PERIOD) & (time < start + PERIOD * 1.5)
        vo1[idle] = v1[n] * (1.0 - idle_droop)
        vo2[time >= start + PERIOD + 60e-9] = v2[n - 1]
    columns["v(xdut.y)"] = y
    columns["v(xdut.vo1p)"] = 0.9 + vo1 / 2
    columns["v(xdut.vo1n)"] = 0.9 - vo1 / 2
    columns["v(xdut.vo2p)"] = 0.9 + vo2 / 2
    columns["v(xdut.vo2n)"] = 0.9 - vo2 / 2
    columns["v(xdut.done1)"] = done
    table = np.column_stack([time] + [columns[name] for name in NAMES])
    header = " ".join(["time"] + NAMES)
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return bits


def test_vo1_is_read_in_its_own_phase(tmp_path):
    # a 10% droop of Vo1 in the idle phase must not reach the figures
    path = tmp_path / "record.txt"
    write_record(path, 0.15, idle_droop=0.1)
    figures = post.modulator_figures(read_wrdata(path), RESET, CYCLES, VDD)
    assert figures["recon_error_mv"] < 1e-3
    assert figures["v2_track_mv"] < 1e-3


@pytest.mark.parametrize("vin", [0.15, -0.3])
def test_ideal_record_gives_zero_error(tmp_path, vin):
    path = tmp_path / "record.txt"
    bits = write_record(path, vin)
    figures = post.modulator_figures(read_wrdata(path), RESET, CYCLES, VDD)
    assert figures["recon_error_mv"] < 1e-3
    assert figures["recon_mv"] == pytest.approx(vin * 1e3, abs=1e-3)
    assert figures["latest_done1_ns"] == pytest.approx(50.0, abs=0.2)
    assert figures["missed_done1"] == 0
    assert figures["v2_track_mv"] < 1e-3
    assert figures["loop_errors"] == 0
    assert figures["bits_plus"] == int(np.count_nonzero(bits > 0))


def test_late_and_missing_done(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, 0.15, done_ns=90.0, skip_done=7)
    figures = post.modulator_figures(read_wrdata(path), RESET, CYCLES, VDD)
    assert figures["latest_done1_ns"] == pytest.approx(90.0, abs=0.2)
    assert figures["missed_done1"] == 1


def test_missing_second_feedback_fails_tracking(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, -0.3, v2_feedback=False)
    figures = post.modulator_figures(read_wrdata(path), RESET, CYCLES, VDD)
    assert figures["v2_track_mv"] > 20


def test_window_figure(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, 0.15)
    figures = post.modulator_figures(read_wrdata(path), RESET, CYCLES, VDD, window=8)
    assert figures["window_error_mv"] < 1e-3


def test_garbled_and_missing_records(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "record.txt"
    path.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(RecordError):
        read_wrdata(path)
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(RecordError):
        read_wrdata(path)
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(RecordError):
        post.modulator_figures(read_wrdata(path), RESET, CYCLES, VDD)


def test_cpu_time_must_be_in_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 12.5\n")
    assert post.cpu_seconds(log) == pytest.approx(12.5)
    log.write_text("nothing here\n")
    with pytest.raises(RecordError):
        post.cpu_seconds(log)


def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["modulator", "--reset-cycles", "2", "--cycles", "16"]) == 1


# ---------------------------------------------------------------- first-integrator slice

LATCH, POSITIVE, NEGATIVE = post.LATCH, post.POSITIVE, post.NEGATIVE
SLICE_NAMES = ["v(ph2)", "v(done1)", "v(xint1.vgp)", "v(xint1.vgn)", "v(vo1p)", "v(vo1n)",
               POSITIVE, NEGATIVE, LATCH]


def comparator_columns(time, decisions):
    """EN_LTC pulses at the decision times, each followed by the output of its sign."""
    columns = {name: np.zeros_like(time) for name in (POSITIVE, NEGATIVE, LATCH)}
    for at, sign in decisions:
        columns[LATCH][(time >= at) & (time < at + 3e-9)] = VDD
        output = POSITIVE if sign > 0 else NEGATIVE
        columns[output][(time >= at + 1e-9) & (time < at + 2.5e-9)] = VDD
    return columns


def save_slice(path, time, columns, leave_out=()):
    names = [name for name in SLICE_NAMES if name not in leave_out]
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="", fmt="%.9e")


def write_slice(path, done_ns, residuals, trip_point=0.0, bits=None, skip=None):
    """Slice record: Vg steps to its residual at DONE, Vo moves by the integrated charge.

    One decision of the right sign is taken on the residual just before DONE.
    """
    cycles = len(done_ns)
    time = np.arange(0.0, (RESET + cycles + 1) * PERIOD, 0.1e-9)
    ph2 = np.zeros_like(time)
    done = np.zeros_like(time)
    vg = np.zeros_like(time)
    vci = np.zeros_like(time)
    charge = 0.0
    decisions = []
    for n in range(1, cycles + 1):
        start = (RESET + n - 1) * PERIOD
        phase = start + PERIOD / 2 + 1e-9
        ph2[(time >= phase) & (time < start + PERIOD - 1e-9)] = VDD
        edge = phase + done_ns[n - 1] * 1e-9
        if n != skip:
            done[(time >= edge) & (time < start + PERIOD)] = VDD
        vg[time >= edge - 5e-9] = residuals[n - 1] + trip_point
        decisions.append((edge - 3e-9, 1 if residuals[n - 1] + trip_point >= 0 else -1))
        if bits is not None:
            charge += measure.CS1 / measure.CI1 * (trip_point - 0.6 * bits[n - 1]) if n > 1 else 0.0
            vci[time >= edge - 5e-9] = charge
    columns = {
        "v(ph2)": ph2, "v(done1)": done,
        "v(xint1.vgp)": 0.6 + vg / 2, "v(xint1.vgn)": 0.6 - vg / 2,
        "v(vo1p)": 0.6 + vg / 2 + 0.3 + vci / 2, "v(vo1n)": 0.6 - vg / 2 + 0.3 - vci / 2,
    }
    columns.update(comparator_columns(time, decisions))
    save_slice(path, time, columns)


@pytest.mark.parametrize("order", [1, -1])
def test_step_figures_pick_the_worst(tmp_path, order):
    path = tmp_path / "record.txt"
    done_ns = [95.0, 40.0, 30.0, 20.0, 10.0][::order]
    residuals = [0.2e-3, -0.5e-3, 0.1e-3, 0.0, 0.3e-3][::order]
    write_slice(path, done_ns, residuals)
    figures = post.step_figures(read_wrdata(path), RESET, 5, VDD)
    assert figures["done_ns"] == pytest.approx(95.0, abs=0.3)
    assert figures["residual_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["missed_done"] == 0
    assert figures["vg_cm_first_done_v"] == pytest.approx(0.6, abs=1e-6)


def test_step_figures_missing_done_reads_as_whole_phase(tmp_path):
    path = tmp_path / "record.txt"
    write_slice(path, [50.0] * 5, [0.0] * 5, skip=3)
    figures = post.step_figures(read_wrdata(path), RESET, 5, VDD)
    assert figures["missed_done"] == 1
    assert figures["done_ns"] >= 110


def test_step_figures_per_step_in_order(tmp_path):
    path = tmp_path / "record.txt"
    write_slice(path, [95.0, 40.0, 30.0, 20.0, 60.0], [0.2e-3, -0.5e-3, 0.1e-3, 0.0, 0.3e-3], skip=3)
    figures = post.step_figures(read_wrdata(path), RESET, 5, VDD, per_step=True)
    assert figures["done_ns_1"] == pytest.approx(95.0, abs=0.3)
    assert figures["done_ns_2"] == pytest.approx(40.0, abs=0.3)
    assert figures["done_ns_5"] == pytest.approx(60.0, abs=0.3)
    assert figures["residual_mv_2"] == pytest.approx(-0.5, abs=0.01)
    assert figures["residual_mv_5"] == pytest.approx(0.3, abs=0.01)
    assert figures["done_ns_3"] == pytest.approx(125.0)
    assert "residual_mv_3" not in figures
    assert "done_ns_1" not in post.step_figures(read_wrdata(path), RESET, 5, VDD)


@pytest.mark.parametrize("trip_point", [4e-3, -6e-3])
def test_offset_figure_from_slice(tmp_path, trip_point):
    path = tmp_path / "record.txt"
    write_slice(path, [50.0] * 5, [0.0] * 5, trip_point=trip_point, bits=[1, -1, 1, -1, 1])
    figures = post.offset_figures(read_wrdata(path), RESET, 5, VDD)
    assert figures["offset_mv"] == pytest.approx(trip_point * 1e3, rel=1e-3)


@pytest.mark.parametrize("trip_point", [4e-3, -6e-3])
def test_offset_figure_from_three_integrations(tmp_path, trip_point):
    path = tmp_path / "record.txt"
    write_slice(path, [50.0] * 3, [0.0] * 3, trip_point=trip_point, bits=[1, -1, 1])
    figures = post.offset_figures(read_wrdata(path), RESET, 3, VDD)
    assert figures["offset_mv"] == pytest.approx(trip_point * 1e3, rel=1e-3)


def test_offset_of_three_needs_the_third_done(tmp_path):
    path = tmp_path / "record.txt"
    write_slice(path, [50.0] * 3, [0.0] * 3, trip_point=4e-3, bits=[1, -1, 1], skip=3)
    with pytest.raises(RecordError):
        post.offset_figures(read_wrdata(path), RESET, 3, VDD)


def test_offset_needs_first_and_last_done(tmp_path):
    path = tmp_path / "record.txt"
    write_slice(path, [50.0] * 5, [0.0] * 5, skip=5)
    with pytest.raises(RecordError):
        post.offset_figures(read_wrdata(path), RESET, 5, VDD)


# ---------------------------------------------------------------- comparator decisions

def write_decisions(path, integrations, swap=False, leave_out=()):
    """Slice record built from decision staircases, one decision every 8 ns.

    Each integration is (levels, signs, drop). Vg1 holds levels[k] at decision
    k, and signs[k] raises cmp_p (+1) or cmp_n (-1) after it. DONE1 follows the
    last decision, with Vg1 moved by drop. A drop of None leaves the phase
    without DONE1.
    """
    time = np.arange(0.0, (RESET + len(integrations) + 1) * PERIOD, 0.1e-9)
    ph2 = np.zeros_like(time)
    done = np.zeros_like(time)
    vg = np.zeros_like(time)
    decisions = []
    for n, (levels, signs, drop) in enumerate(integrations, start=1):
        start = (RESET + n - 1) * PERIOD
        phase = start + PERIOD / 2 + 1e-9
        ph2[(time >= phase) & (time < start + PERIOD - 1e-9)] = VDD
        for k, (level, sign) in enumerate(zip(levels, signs)):
            at = phase + 10e-9 + 8e-9 * k
            vg[time >= at - 4e-9] = level
            decisions.append((at, -sign if swap else sign))
        if drop is not None:
            vg[time >= at + 4e-9] = levels[-1] + drop
            done[(time >= at + 5e-9) & (time < start + PERIOD)] = VDD
    columns = {
        "v(ph2)": ph2, "v(done1)": done,
        "v(xint1.vgp)": 0.6 + vg / 2, "v(xint1.vgn)": 0.6 - vg / 2,
        "v(vo1p)": 0.9 + vg / 2, "v(vo1n)": 0.9 - vg / 2,
    }
    columns.update(comparator_columns(time, decisions))
    save_slice(path, time, columns, leave_out)


def staircase(first, steps):
    """Vg1 at each decision of a successive approximation toward zero, with right signs."""
    levels, value = [], first
    for step in steps:
        levels.append(value)
        value -= step if value > 0 else -step
    return levels, [1 if level > 0 else -1 for level in levels]


def good_integrations(drop=0.05e-3):
    steps = [64e-3, 32e-3, 16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3]
    first, second = staircase(50.3e-3, steps), staircase(-37.3e-3, steps)
    return [(*first, drop), (*second, -drop), (*first, drop), (*second, -drop), (*first, drop)]


def figures_of(path, per_step=False):
    return post.step_figures(read_wrdata(path), RESET, 5, VDD, per_step=per_step)


def test_right_staircase_has_no_wrong_decision(tmp_path):
    path = tmp_path / "record.txt"
    write_decisions(path, good_integrations())
    figures = figures_of(path, per_step=True)
    assert figures["wrong_decision_mv"] == 0
    assert all(figures[f"wrong_decisions_{n}"] == 0 for n in range(1, 6))
    assert figures["missed_done"] == 0


def test_swapped_outputs_make_every_decision_wrong(tmp_path):
    path = tmp_path / "record.txt"
    write_decisions(path, good_integrations(), swap=True)
    figures = figures_of(path, per_step=True)
    assert figures["wrong_decisions_1"] == 8
    assert figures["wrong_decisions_2"] == 8
    assert figures["wrong_decision_mv"] == pytest.approx(50.3, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_wrong_decision_in_either_order(tmp_path, order):
    path = tmp_path / "record.txt"
    wrong = [([0.83e-3, 0.4e-3], [-1, 1], 0.1e-3), ([-0.3e-3, 0.2e-3], [-1, -1], -0.1e-3)][::order]
    integrations = good_integrations()
    integrations[1], integrations[3] = wrong
    write_decisions(path, integrations)
    figures = figures_of(path, per_step=True)
    assert figures["wrong_decision_mv"] == pytest.approx(0.83, abs=1e-3)
    assert figures["wrong_decisions_2"] == 1
    assert figures["wrong_decisions_4"] == 1


def test_wrong_decision_at_negative_vg_is_a_magnitude(tmp_path):
    path = tmp_path / "record.txt"
    integrations = good_integrations()
    integrations[2] = ([-2e-3, -0.5e-3, 0.3e-3], [-1, 1, 1], -0.2e-3)
    write_decisions(path, integrations)
    figures = figures_of(path, per_step=True)
    assert figures["wrong_decision_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["wrong_decisions_3"] == 1


def test_integration_without_done_still_counts_its_decisions(tmp_path):
    path = tmp_path / "record.txt"
    integrations = good_integrations()
    integrations[3] = ([6e-3, 2e-3, -0.7e-3], [1, 1, 1], None)
    write_decisions(path, integrations)
    figures = figures_of(path, per_step=True)
    assert figures["missed_done"] == 1
    assert figures["wrong_decision_mv"] == pytest.approx(0.7, abs=1e-3)
    assert figures["wrong_decisions_4"] == 1
    assert "done_drop_mv_4" not in figures
    assert figures["done_drop_mv_3"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("drops, expected", [
    ((-0.41e-3, 0.2e-3), -0.41), ((0.2e-3, -0.41e-3), -0.41),
    ((0.3e-3, -0.1e-3), 0.3), ((-0.1e-3, 0.3e-3), 0.3),
])
def test_done_drop_keeps_the_sign_of_the_largest(tmp_path, drops, expected):
    path = tmp_path / "record.txt"
    integrations = good_integrations(drop=0.02e-3)
    integrations[1] = (*integrations[1][:2], drops[0])
    integrations[4] = (*integrations[4][:2], drops[1])
    write_decisions(path, integrations)
    figures = figures_of(path, per_step=True)
    assert figures["done_drop_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["done_drop_mv_2"] == pytest.approx(drops[0] * 1e3, abs=1e-3)
    assert figures["done_drop_mv_5"] == pytest.approx(drops[1] * 1e3, abs=1e-3)


@pytest.mark.parametrize("scale", [1, 2])
def test_done_drop_scales_with_the_move(tmp_path, scale):
    path = tmp_path / "record.txt"
    write_decisions(path, good_integrations(drop=0.35e-3 * scale))
    assert figures_of(path)["done_drop_mv"] == pytest.approx(0.35 * scale, abs=1e-3)


def test_done_drop_is_read_at_the_last_decision(tmp_path):
    # earlier decisions sit millivolts away from the last one
    path = tmp_path / "record.txt"
    integrations = [([3e-3, -1.5e-3, 0.7e-3, -0.25e-3], [1, -1, 1, -1], 0.12e-3)] * 5
    write_decisions(path, integrations)
    figures = figures_of(path, per_step=True)
    assert figures["done_drop_mv"] == pytest.approx(0.12, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(0.13, abs=1e-3)
    assert figures["wrong_decision_mv"] == 0


@pytest.mark.parametrize("name", [LATCH, POSITIVE, NEGATIVE])
def test_missing_comparator_column_fails(tmp_path, name):
    path = tmp_path / "record.txt"
    write_decisions(path, good_integrations(), leave_out=(name,))
    with pytest.raises(RecordError):
        figures_of(path)


def test_latch_edge_without_output_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_decisions(path, good_integrations())
    record = read_wrdata(path)
    # clear the cmp_p pulse of the first decision of the first integration
    at = (RESET + 0.5) * PERIOD + 11e-9
    quiet = (record["time"] >= at) & (record["time"] < at + 7e-9)
    record[POSITIVE][quiet] = 0.0
    with pytest.raises(RecordError):
        post.step_figures(record, RESET, 5, VDD)


def test_done_without_a_latch_edge_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_decisions(path, good_integrations())
    record = read_wrdata(path)
    record[LATCH][:] = 0.0
    with pytest.raises(RecordError):
        post.step_figures(record, RESET, 5, VDD)


def test_last_output_may_rise_after_done(tmp_path):
    path = tmp_path / "record.txt"
    write_decisions(path, good_integrations())
    record = read_wrdata(path)
    # move the cmp_n pulse of the last decision of the first integration past DONE1
    at = (RESET + 0.5) * PERIOD + 1e-9 + 10e-9 + 7 * 8e-9
    time = record["time"]
    record[NEGATIVE][(time >= at) & (time < at + 3e-9)] = 0.0
    record[NEGATIVE][(time >= at + 6e-9) & (time < at + 7e-9)] = VDD
    figures = post.step_figures(record, RESET, 5, VDD, per_step=True)
    assert figures["wrong_decisions_1"] == 0
    assert figures["done_drop_mv_1"] == pytest.approx(0.05, abs=1e-3)
