# ---------------------------------------------------------------------------
# test_model.py  known answers for SNDR, fit and model
# ---------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from dolstep import fit, model, sndr
from dolstep.records import RecordError

CASES   = Path(__file__).resolve().parent / "cases"
EXAMPLE = CASES / "blocks_tt_example.json"


# ---------------------------------------------------------------- helpers

def example_blocks():
    return json.loads(EXAMPLE.read_text())


def write_blocks(tmp_path, blocks, name="blocks.json"):
    path = tmp_path / name
    path.write_text(json.dumps(blocks))
    return path


def ideal(params, window=1000.0):
    """No comparator noise or offset, no DONE charge or leakage, long phases."""
    params = dict(params)
    for number in (1, 2):
        params[f"ota{number}_noise_mv_est_noise"] = 0.0
        params[f"ota{number}_trip_mv"] = 0.0
        params[f"ota{number}_done_charge_fc"] = 0.0
        params[f"ota{number}_leak_fc_per_ns"] = 0.0
        params[f"ota{number}_window_ns"] = window
    return params


def read_trace(path):
    rows, steps = [], {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["#", "step_mv"]:
            steps[(fields[2], fields[3], fields[4])] = (float(fields[5]), float(fields[6]))
        elif not line.startswith("#"):
            rows.append([float(field) for field in fields])
    table = np.array(rows)
    names = ("cycle", "v1", "v2", "y", "comparisons1", "done1", "comparisons2", "done2",
             "residual1", "residual2")
    return {name: table[:, column] for column, name in enumerate(names)}, steps


def difference_equation_bits(vin):
    """Bits of the ideal loop of the architecture, y = +1 from reset."""
    g1, g2, vref = 0.25, 0.5, 0.6
    v1 = v2 = 0.0
    y, bits = 1.0, []
    for u in vin:
        v1 += g1 * (u - vref * y)
        v2 += g2 * (v1 - g1 * vref * y)
        bits.append(y)
        y = 1.0 if v2 >= 0 else -1.0
    return np.array(bits)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def run_model(image, tmp_path, params, samples, amplitude=0.0, offset=0.0, tone=15, seed=1, settle=0):
    path = tmp_path / "model.params"
    fit.write_params(params, path)
    trace = tmp_path / "trace.txt"
    bits, _ = model.simulate(image, path, tmp_path / "bits.txt", amplitude, tone, samples,
                             seed=seed, offset=offset, settle=settle, trace=trace)
    return bits, read_trace(trace)


# ---------------------------------------------------------------- SNDR

def white_noise_case(sigma, samples=2 ** 18, amplitude=0.3):
    cycles = sndr.coherent_cycles(samples)
    n = np.arange(samples)
    tone = amplitude * np.sin(2 * np.pi * cycles * n / samples + 0.3)
    noise = np.random.default_rng(7).standard_normal(samples) * sigma
    band_bins = int(sndr.BAND * samples / sndr.SAMPLE_RATE)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band_bins / (samples / 2)))
    return tone, noise, cycles, expected


def test_sndr_of_tone_in_white_noise():
    tone, noise, cycles, expected = white_noise_case(2e-3)
    assert sndr.sndr_db(tone + noise, cycles) == pytest.approx(expected, abs=0.5)


def test_sndr_moves_3_db_when_noise_power_doubles():
    tone, noise, cycles, _ = white_noise_case(2e-3)
    once = sndr.sndr_db(tone + noise, cycles)
    twice = sndr.sndr_db(tone + math.sqrt(2) * noise, cycles)
    assert once - twice == pytest.approx(10 * math.log10(2), abs=0.05)


def test_sndr_counts_an_in_band_harmonic():
    samples = 2 ** 14
    cycles = sndr.coherent_cycles(samples)
    n = np.arange(samples)
    signal = np.sin(2 * np.pi * cycles * n / samples) + 1e-3 * np.sin(2 * np.pi * 3 * cycles * n / samples)

    # the harmonic's power is spread over the excluded bins as well
    band_bins = int(sndr.BAND * samples / sndr.SAMPLE_RATE)
    counted = band_bins - sndr.DC_BINS - (2 * sndr.SIGNAL_BINS + 1)
    expected = 60.0 - 10 * math.log10(band_bins / counted)
    assert sndr.sndr_db(signal, cycles) == pytest.approx(expected, abs=0.01)

    # out of band it is not counted
    outside = np.sin(2 * np.pi * cycles * n / samples) + 1e-3 * np.sin(2 * np.pi * 40 * cycles * n / samples)
    assert sndr.sndr_db(outside + 1e-6 * np.random.default_rng(1).standard_normal(samples), cycles) > 90


def test_sndr_ignores_dc():
    tone, noise, cycles, expected = white_noise_case(2e-3)
    assert sndr.sndr_db(tone + noise + 0.2, cycles) == pytest.approx(sndr.sndr_db(tone + noise, cycles), abs=0.01)


@pytest.mark.parametrize("cycles", [2, 126, 200])
def test_sndr_rejects_tone_outside_band(cycles):
    with pytest.raises(RecordError):
        sndr.sndr_db(np.ones(2 ** 14), cycles)


def test_sndr_rejects_garbled_record():
    signal = np.sin(np.arange(2 ** 14))
    signal[100] = float("nan")
    with pytest.raises(RecordError):
        sndr.sndr_db(signal, 15)
    with pytest.raises(RecordError):
        sndr.sndr_db(np.ones(32), 15)
    with pytest.raises(RecordError):
        sndr.sndr_db(np.ones((2, 2 ** 14)), 15)


def test_coherent_cycles_are_odd_near_the_aim():
    assert sndr.coherent_cycles(2 ** 14) == 15
    assert sndr.coherent_cycles(2 ** 15) == 31
    assert sndr.coherent_cycles(2 ** 15) * sndr.SAMPLE_RATE / 2 ** 15 == pytest.approx(3784.2, abs=0.1)


def test_read_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n-1\n0\n+1\n")
    assert list(sndr.read_bits(path)) == [1, -1, -1, 1]
    for text in ("1\n2\n", "", "1\nx\n", "1\n\n"):
        path.write_text(text)
        with pytest.raises(RecordError):
            sndr.read_bits(path)
    with pytest.raises(RecordError):
        sndr.read_bits(tmp_path / "none.txt")


@pytest.mark.parametrize("rows", [[(-6.0, 60.0), (-3.0, 68.0)], [(-3.0, 68.0), (-6.0, 60.0)]])
def test_peak_both_orders(rows):
    assert sndr.peak(rows) == (-3.0, 68.0)


def test_peak_rejects_nan():
    with pytest.raises(RecordError):
        sndr.peak([(-3.0, float("nan"))])
    with pytest.raises(RecordError):
        sndr.peak([])


# ---------------------------------------------------------------- fit

def synthetic_blocks():
    """Round block results: 50 fF units, 100 fF comparator inputs, charges flat across Vo."""
    blocks = example_blocks()
    blocks["mim_unit_ff"] = 50.0
    for number, rows in ((1, (0.1, 0.8, 6.4, 51.2)), (2, (2.0, 18.0))):
        ota = blocks[f"ota{number}"]
        ota["input_cap_ff"] = 100.0
        ota["level_charge_fc"] = [[-q] * 3 for q in rows]
        ota["level_charge_n_fc"] = [[q] * 3 for q in rows]
    return blocks


def test_fit_capacitors():
    params = fit.fit(synthetic_blocks())
    wire = 50.0 * (2.25 / 5.0) ** 2
    assert params["cs1_ff"] == pytest.approx(250.0)
    assert params["ci1_ff"] == pytest.approx(1000.0)
    assert params["cs2_ff"] == pytest.approx(200.0)
    assert params["cd2_ff"] == pytest.approx(50.0)
    assert params["ci2_ff"] == pytest.approx(400.0)
    assert params["cp1_ff"] == pytest.approx(100.0 + wire + fit.VG_JUNCTION_FF[1])
    assert params["cl1_ff"] == pytest.approx(200.0 + 50.0 + 2 * wire + fit.VO_JUNCTION_FF[1])
    assert params["cl2_ff"] == pytest.approx(50.0 + wire + fit.QUANTIZER_GATE_FF + fit.VO_JUNCTION_FF[2])
    assert 280.0 < params["cl1_ff"] < 320.0


def test_fit_steps_and_level_order():
    params = fit.fit(synthetic_blocks())

    # the block rows run finest first, the model's AMP bits coarsest first
    assert params["ota1_charge_p_amp3_vo1_fc"] == pytest.approx(-0.1)
    assert params["ota1_charge_n_amp0_vo2_fc"] == pytest.approx(51.2)
    assert params["ota2_charge_p_amp1_vo0_fc"] == pytest.approx(-2.0)

    # Vg step of 0.1 fC on Vo1: Q Ci / (Cg CL + Cg Ci + Ci CL)
    cg = params["cs1_ff"] + params["cp1_ff"]
    cl, ci = params["cl1_ff"], params["ci1_ff"]
    finest = 1e3 * 0.1 * ci / (cg * cl + cg * ci + ci * cl)
    assert 0.10 < finest < 0.16
    assert fit.vg_step_mv(params, 1, -0.1) == pytest.approx(-finest, rel=1e-9)
    figures = fit.derived(params)
    assert figures["ota1_finest_step_max_mv"] == pytest.approx(finest, rel=1e-9)
    assert figures["ota1_coarse_step_max_mv"] == pytest.approx(512 * finest, rel=1e-9)
    assert figures["ota1_ceff_ff"] == pytest.approx(cg + cl * (1 + cg / ci))

    # 118 ns window, first decision at 6.1 ns, one every 2.35 ns
    assert figures["ota1_comparisons_in_window"] == 48


@pytest.mark.parametrize("order", [(0.10, 0.12), (0.12, 0.10)])
def test_fit_finest_step_worst_both_orders(order):
    blocks = synthetic_blocks()
    blocks["ota1"]["level_charge_fc"][0] = [-order[0], -0.11, -order[1]]
    params = fit.fit(blocks)
    figures = fit.derived(params)
    assert figures["ota1_finest_step_max_mv"] == pytest.approx(fit.vg_step_mv(params, 1, 0.12), rel=1e-9)
    assert figures["ota1_finest_step_min_mv"] == pytest.approx(fit.vg_step_mv(params, 1, 0.10), rel=1e-9)


def test_fit_leakage_as_charge():
    blocks = synthetic_blocks()
    blocks["ota1"]["leak_mv_per_us"] = 1.0
    params = fit.fit(blocks)
    cs, cp, ci = params["cs1_ff"], params["cp1_ff"], params["ci1_ff"]
    idle = params["cl1_ff"] - params["cs2_ff"]
    node = cs + cp + ci * idle / (ci + idle)
    # 1 mV/us on node fF is node fA, that is node * 1e-6 fC/ns
    assert params["ota1_leak_fc_per_ns"] == pytest.approx(node * 1e-6, rel=1e-9)


def test_fit_figure_lines_label_the_noise_estimate():
    lines = fit.figure_lines(fit.fit(EXAMPLE))
    assert "ota1_noise_mv_est_noise = 0.35" in lines
    assert "ota2_noise_mv_est_noise = 0.35" in lines
    assert all(" = " in line for line in lines)


def test_fit_cli_writes_parameter_file(tmp_path, capsys):
    output = tmp_path / "tt.params"
    assert fit.main([str(EXAMPLE), "-o", str(output)]) == 0
    params = fit.read_params(output)
    assert params == pytest.approx(fit.fit(EXAMPLE), rel=1e-8)
    assert "ota1_trip_mv = -0.09" in capsys.readouterr().out


def garble(path, value):
    def change(blocks):
        table = blocks
        for key in path[:-1]:
            table = table[key]
        if value is KeyError:
            del table[path[-1]]
        else:
            table[path[-1]] = value
        return blocks
    return change


GARBLED = {
    "missing_unit": garble(("mim_unit_ff",), KeyError),
    "missing_window": garble(("clock", "ph1_window_ns"), KeyError),
    "missing_comparison": garble(("ota1", "comparison_ns"), KeyError),
    "missing_ota2": garble(("ota2",), KeyError),
    "missing_done_charge": garble(("ota2", "done_charge_fc"), KeyError),
    "nan_offset": garble(("ota1", "offset_mv"), float("nan")),
    "null_noise": garble(("ota1", "noise_mv"), None),
    "text_cap": garble(("ota1", "input_cap_ff"), "95"),
    "bool_leak": garble(("ota2", "leak_mv_per_us"), True),
    "infinite_window": garble(("clock", "ph2_window_ns"), float("inf")),
    "negative_noise": garble(("ota2", "noise_mv"), -0.1),
    "zero_comparison": garble(("ota2", "comparison_ns"), 0.0),
    "positive_p_charge": garble(("ota1", "level_charge_fc", 2, 1), 5.2),
    "negative_n_charge": garble(("ota2", "level_charge_n_fc", 0, 0), -2.06),
    "nan_charge": garble(("ota1", "level_charge_n_fc", 0, 2), float("nan")),
    "short_row": garble(("ota1", "level_charge_fc", 1), [-0.7, -0.72]),
    "three_levels": garble(("ota2", "level_charge_fc"), [[-1.9] * 3, [-17.0] * 3, [-150.0] * 3]),
    "levels_out_of_order": garble(("ota1", "level_charge_fc"),
                                  [[-37.5] * 3, [-5.2] * 3, [-0.72] * 3, [-0.1] * 3]),
    "vo_levels_reversed": garble(("ota1", "vo_levels_v"), [0.38, 0.0, -0.38]),
    "corner_number": garble(("corner",), 27),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_fit_rejects_garbled_blocks(tmp_path, case):
    blocks = GARBLED[case](copy.deepcopy(example_blocks()))
    with pytest.raises(fit.FitError):
        fit.fit(blocks)
    path = write_blocks(tmp_path, blocks)
    assert fit.main([str(path), "-o", str(tmp_path / "out.params")]) != 0
    assert not (tmp_path / "out.params").exists()


def test_fit_rejects_missing_and_broken_files(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", ')
    with pytest.raises(fit.FitError):
        fit.fit(broken)


# ---------------------------------------------------------------- model

def test_model_steps_match_the_fit(image, tmp_path):
    params = ideal(fit.fit(EXAMPLE))
    _, (_, steps) = run_model(image, tmp_path, params, samples=4)
    assert len(steps) == 3 * (4 + 2)
    for (ota, level, point), (step_p, step_n) in steps.items():
        number = int(ota[-1])
        bit = int(level[3:])
        index = int(point[2:])
        charge_p = params[f"ota{number}_charge_p_amp{bit}_vo{index}_fc"]
        charge_n = params[f"ota{number}_charge_n_amp{bit}_vo{index}_fc"]
        assert step_p == pytest.approx(fit.vg_step_mv(params, number, charge_p), rel=1e-7)
        assert step_n == pytest.approx(fit.vg_step_mv(params, number, charge_n), rel=1e-7)
        assert step_p < 0 < step_n


def first_integration(params, vg, vo, packet):
    """Vg1 and Vo1 once the packet is on Vg1 and Cs2 has joined Vo1 empty.

    Also returns the moves of Vg1 and Vo1 for one fC on Vo1.
    """
    cs, cp, ci, cl = params["cs1_ff"], params["cp1_ff"], params["ci1_ff"], params["cl1_ff"]
    cl_idle = cl - params["cs2_ff"]
    qg = cp * vg + ci * (vg - vo) + packet
    qo = cl_idle * vo + ci * (vo - vg)
    cg = cs + cp
    det = (cg + ci) * (cl + ci) - ci * ci
    return (qg * (cl + ci) + ci * qo) / det, (ci * qg + (cg + ci) * qo) / det, ci / det, (cg + ci) / det


FLAT_CHARGES = (38.5, 5.2, 0.72, 0.1)


@pytest.mark.parametrize("leak, done_charge", [(0.0, 0.0), (1e-3, 1.0)])
def test_model_staircase_cut_off_by_the_phase(image, tmp_path, leak, done_charge):
    # decisions at 6.1, 8.45, 10.8, 13.15 and 15.5 ns fit into 17 ns
    params = ideal(fit.fit(EXAMPLE))
    params["ota1_window_ns"] = 17.0
    params["ota1_leak_fc_per_ns"] = leak
    params["ota1_done_charge_fc"] = done_charge
    for bit, charge in enumerate(FLAT_CHARGES):
        for point in range(3):
            params[f"ota1_charge_p_amp{bit}_vo{point}_fc"] = -charge
            params[f"ota1_charge_n_amp{bit}_vo{point}_fc"] = charge
    assert fit.comparisons_in_window(params, 1) == 5

    _, (trace, _) = run_model(image, tmp_path, params, samples=3, offset=-0.6)
    assert list(trace["comparisons1"][:2]) == [5, 5]
    assert list(trace["done1"][:2]) == [0, 0]
    assert list(trace["y"][:2]) == [1, -1]

    # cycle 0: full-scale kick against y = +1 and five P pulses at level 0
    packet = params["cs1_ff"] * (0.6 + 0.6)
    vg, vo, vg_per_fc, vo_per_fc = first_integration(params, 0.0, 0.0, packet)
    assert vg == pytest.approx(0.5, abs=0.02)
    for _ in range(5):
        assert vg > 0
        vg -= FLAT_CHARGES[0] * vg_per_fc
        vo -= FLAT_CHARGES[0] * vo_per_fc
    assert trace["residual1"][0] == pytest.approx(vg, rel=1e-7)
    assert trace["v1"][0] == pytest.approx(vo, rel=1e-7)

    # cycle 1 starts from that residual with no packet (y = -1), after 233 ns
    # of leakage and no DONE charge. Three P pulses at level 0 cross zero,
    # and the N pulses after the crossing are one level finer.
    vg, vo, vg_per_fc, vo_per_fc = first_integration(params, vg, vo, leak * (250.0 - 17.0))
    for _ in range(3):
        assert vg > 0
        vg -= FLAT_CHARGES[0] * vg_per_fc
        vo -= FLAT_CHARGES[0] * vo_per_fc
    for _ in range(2):
        assert vg < 0
        vg += FLAT_CHARGES[1] * vg_per_fc
        vo += FLAT_CHARGES[1] * vo_per_fc
    assert trace["residual1"][1] == pytest.approx(vg, rel=1e-7)
    assert trace["v1"][1] == pytest.approx(vo, rel=1e-7)


@pytest.mark.parametrize("trip_mv", [0.3, -0.3])
def test_model_done_at_the_finest_step_around_the_trip_point(image, tmp_path, trip_mv):
    params = ideal(fit.fit(EXAMPLE), window=118.0)
    params["ota1_trip_mv"] = trip_mv
    figures = fit.derived(params)
    _, (trace, _) = run_model(image, tmp_path, params, samples=64, offset=0.15)

    assert np.all(trace["done1"] == 1)
    assert np.all(trace["done2"] == 1)
    residual_mv = trace["residual1"] * 1e3
    assert np.all(np.abs(residual_mv - trip_mv) <= figures["ota1_finest_step_max_mv"] * 1.0001)
    assert np.sign(np.mean(residual_mv)) == np.sign(trip_mv)
    assert np.all(np.abs(trace["residual2"]) * 1e3 <= figures["ota2_finest_step_max_mv"] * 1.0001)
    assert trace["y"][0] == 1


def test_model_done_charge_moves_the_isolated_node(image, tmp_path):
    params = ideal(fit.fit(EXAMPLE), window=118.0)
    _, (plain, _) = run_model(image, tmp_path, params, samples=2, offset=0.15)
    params["ota1_done_charge_fc"] = 1.0
    _, (kicked, _) = run_model(image, tmp_path, params, samples=2, offset=0.15)

    # 1 fC on the isolated Vg1 (Cp1 and Ci1 with Vo1 on CL1)
    cp, ci, cl = params["cp1_ff"], params["ci1_ff"], params["cl1_ff"]
    det = (cp + ci) * (cl + ci) - ci * ci
    assert plain["done1"][0] == kicked["done1"][0] == 1
    assert kicked["residual1"][0] == pytest.approx(plain["residual1"][0], rel=1e-9)
    assert kicked["v1"][0] - plain["v1"][0] == pytest.approx(ci / det, rel=1e-6)


def test_model_noise_follows_the_seed(image, tmp_path):
    params = fit.fit(EXAMPLE)
    first, (trace, _) = run_model(image, tmp_path, params, samples=256, amplitude=0.3, seed=3)
    again, _ = run_model(image, tmp_path, params, samples=256, amplitude=0.3, seed=3)
    other, _ = run_model(image, tmp_path, params, samples=256, amplitude=0.3, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)

    # with 0.35 mV of noise per decision the residual spreads beyond the 0.13 mV finest step
    assert np.std(trace["residual1"]) * 1e3 > 0.2


def test_model_ideal_sqnr_near_the_difference_equations(image, tmp_path):
    # The architecture gives about 71 dB for the difference equations at
    # -3 dBFS. They read 69.3 to 71.7 dB over five phases of this tone with
    # 2^14 samples, so the window is 71 +- 3 dB.
    samples = 2 ** 14
    cycles = sndr.coherent_cycles(samples)
    amplitude = sndr.amplitude_v(-3.0)
    bits, _ = run_model(image, tmp_path, ideal(fit.fit(EXAMPLE)), samples=samples,
                        amplitude=amplitude, tone=cycles, settle=model.SETTLE)
    measured = sndr.sndr_db(bits, cycles)
    assert 68.0 <= measured <= 74.0

    n = np.arange(samples + model.SETTLE)
    reference = difference_equation_bits(amplitude * np.sin(2 * np.pi * cycles * n / samples))
    assert sndr.sndr_db(reference[model.SETTLE:], cycles) == pytest.approx(measured, abs=2.0)


REMOVED = ("ota2_trip_mv", "cl1_ff", "ota1_charge_n_amp3_vo2_fc", "ota1_noise_mv_est_noise")


@pytest.mark.parametrize("name", REMOVED)
def test_model_stops_on_missing_parameter(image, tmp_path, name):
    params = fit.fit(EXAMPLE)
    del params[name]
    with pytest.raises(model.ModelError, match=f"parameter {name} missing"):
        run_model(image, tmp_path, params, samples=4)


@pytest.mark.parametrize("line, message", [("cs1_ff abc", "unparsed"), ("cs1_ff", "unparsed"),
                                           ("cs3_ff 50", "unknown parameter cs3_ff"),
                                           ("cs1_ff 250", "given twice")])
def test_model_stops_on_garbled_parameter_file(image, tmp_path, line, message):
    path = tmp_path / "model.params"
    fit.write_params(fit.fit(EXAMPLE), path)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(model.ModelError, match=message):
        model.simulate(image, path, tmp_path / "bits.txt", 0.0, 15, 4)


def test_model_stops_without_parameter_file(image, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.simulate(image, tmp_path / "none.params", tmp_path / "bits.txt", 0.0, 15, 4)


def test_runner_refuses_short_records(capsys):
    with pytest.raises(SystemExit):
        model.main(["run", "--params", str(EXAMPLE), "--samples", "4096"])


# ---------------------------------------------------------------- replay

def replay_params(tmp_path):
    params = ideal(fit.fit(EXAMPLE))
    path = tmp_path / "ideal.params"
    fit.write_params(params, path, source="ideal")
    return path


def test_replay_follows_recorded_bits_and_the_first_equation(tmp_path):
    bits = [1, -1, -1, 1, 1, 1, -1, 1, -1, -1, 1, 1]
    vin = 0.15
    trace = model.replay(replay_params(tmp_path), bits, vin, 2, tmp_path / "run")
    assert trace["y"] == bits
    assert all(trace["done1"])

    # v1[n] = v1[n-1] + g1 (u - Vr y[n]), each within a finest step
    expected, v1 = [], 0.0
    for bit in bits:
        v1 += 0.25 * (vin - 0.6 * bit)
        expected.append(v1)
    error = np.abs(np.array(trace["v1"]) - np.array(expected))
    assert error.max() < 2e-3
    # a swapped DAC sign would be off by 0.3 V in the first integration
    assert abs(trace["v1"][0] - (-0.1125)) < 2e-3


def test_replay_counts_disagreeing_decisions(tmp_path):
    # +130 mV keeps v2 away from ties; forcing all +1 disagrees with the
    # model's own quantizer, and the ideal loop's own bits never do
    own = [int(bit) for bit in difference_equation_bits(np.full(12, 0.13))]
    assert own != [1] * 12
    trace = model.replay(replay_params(tmp_path), [1] * 12, 0.13, 2, tmp_path / "run")
    assert trace["disagreements"] >= 1
    same = model.replay(replay_params(tmp_path), own, 0.13, 2, tmp_path / "same")
    assert same["disagreements"] == 0


@pytest.mark.parametrize("bits", [[1, 0, -1], [], [1, 2]])
def test_replay_rejects_bits_that_are_not_signs(tmp_path, bits):
    with pytest.raises(model.ModelError):
        model.replay(replay_params(tmp_path), bits, 0.15, 2, tmp_path / "run")


def test_read_trace_rejects_garbled_line(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# header\n0 0.1 0.2 1 5 1 4 1 0 0\n1 0.1 abc 1 5 1 4 1 0 0\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path)
    with pytest.raises(model.ModelError):
        model.read_trace(tmp_path / "missing.txt")
