# ---------------------------------------------------------------------------
# post.py  figures from a whole-core modulator record
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .records import RecordError, first_edge_after, read_wrdata, rising_edges, sample

PERIOD   = 250e-9
HALF     = 125e-9
LATCH    = "v(xint1.xota.en_ltc)"
POSITIVE = "v(xint1.xota.cmp_p)"
NEGATIVE = "v(xint1.xota.cmp_n)"


# ---------------------------------------------------------------- sampling plan

def integration_times(reset_cycles, cycles):
    """Sample times for integration n = 1..cycles, counted from the reset release.

    Integration n is the Phi2 of clock cycle reset_cycles + n - 1. Vo1 is read
    3 ns before the end of that Phi2, where Cs2 samples it. In the next Phi1
    the first OTA is idle with Vg1 floating, and the CMFB refresh shrinks Vo1
    by about a tenth without touching the charge on Ci1, so a reading there
    is wrong.
    """
    n = np.arange(1, cycles + 1)
    start = (reset_cycles + n - 1) * PERIOD
    return {
        "bit": start + HALF + 65e-9,
        "vin": start + HALF - 3e-9,
        "v1_before": start + HALF - 5e-9,
        "v1_after": start + PERIOD - 3e-9,
        "v2_after": start + PERIOD + HALF - 3e-9,
        "phase_start": start + HALF,
        "phase_end": start + PERIOD,
    }


def differential(record, positive, negative, times):
    return sample(record, positive, times) - sample(record, negative, times)


def cpu_seconds(log_path):
    """ngspice's analysis time from the run log (`rusage time`).

    The run is one thread, so the analysis time is the transient's CPU time."""
    if not log_path.is_file():
        raise RecordError(f"{log_path}: no run log")
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_path.read_text())
    if not found:
        raise RecordError(f"{log_path}: ngspice printed no analysis time")
    return float(found[-1])


# ---------------------------------------------------------------- figures

def modulator_figures(record, reset_cycles, cycles, vdd, window=None):
    times = integration_times(reset_cycles, cycles)
    threshold = vdd / 2

    bits = measure.bits_from_levels(sample(record, "v(xdut.y)", times["bit"]), threshold)
    vin = differential(record, "v(vinp)", "v(vinn)", times["vin"])
    v1 = np.concatenate((
        differential(record, "v(xdut.vo1p)", "v(xdut.vo1n)", times["v1_before"][:1]),
        differential(record, "v(xdut.vo1p)", "v(xdut.vo1n)", times["v1_after"]),
    ))
    v2 = differential(record, "v(xdut.vo2p)", "v(xdut.vo2n)", times["v2_after"])

    figures = {}
    if window is None:
        error = measure.reconstruction_error(bits, v1[0], v1[-1], float(np.mean(vin)))
        figures["recon_error_mv"] = error * 1e3
        figures["recon_mv"] = measure.reconstruct(bits, v1[0], v1[-1]) * 1e3
    else:
        errors = measure.window_errors(bits, v1, vin, window=window)
        figures["window_error_mv"] = float(errors.max()) * 1e3

    # DONE1 of every integration, from the start of Phi2
    done_edges = rising_edges(record, "v(xdut.done1)", threshold)
    delays = []
    for start, stop in zip(times["phase_start"], times["phase_end"]):
        edge = first_edge_after(done_edges, start, stop)
        delays.append(np.inf if edge is None else edge - start)
    delays = np.array(delays)
    figures["missed_done1"] = int(np.count_nonzero(~np.isfinite(delays)))
    finite = delays[np.isfinite(delays)]
    if finite.size == 0:
        raise RecordError("DONE1 never rose")
    figures["latest_done1_ns"] = float(finite.max()) * 1e9

    # Vg common mode at the first DONE1
    first = first_edge_after(done_edges, times["phase_start"][0], times["phase_end"][0])
    if first is not None:
        vg_cm = 0.5 * (sample(record, "v(xdut.xint1.vgp)", first) + sample(record, "v(xdut.xint1.vgn)", first))
        figures["vg_cm_first_done_v"] = float(vg_cm[0])

    # second integrator against the ideal replay of the same bits
    replay = measure.replay_second_integrator(bits, v1[1:], 0.0)
    figures["v2_track_mv"] = measure.rms(v2 - replay) * 1e3
    figures["loop_errors"] = measure.loop_decision_errors(bits, v2[:-1], margin=0.005)
    figures["bits_plus"] = int(np.count_nonzero(bits > 0))
    return figures


def done_edges_per_integration(record, reset_cycles, cycles, vdd, done="v(done1)"):
    """First DONE edge in each integration's Phi2, None where it never came."""
    times = integration_times(reset_cycles, cycles)
    edges = rising_edges(record, done, vdd / 2)
    return times, [first_edge_after(edges, start, stop)
                   for start, stop in zip(times["phase_start"], times["phase_end"])]


def phase_decisions(latch_edges, positive_edges, negative_edges, phase, stop, done):
    """Latch edges of one integration from the PH2 rise to DONE1, with their signs.

    Without DONE1 the decisions run to the end of the phase. The output window
    of the last decision ends at the next latch edge or at the end of the
    phase, not at DONE1.
    """
    inside = latch_edges[(latch_edges >= phase) & (latch_edges < stop)]
    decisions = inside[inside < done] if done is not None else inside
    bound = inside[decisions.size] if decisions.size < inside.size else stop
    signs = measure.decision_signs(decisions, positive_edges, negative_edges, bound)
    return decisions, signs


def step_figures(record, reset_cycles, cycles, vdd, per_step=False):
    """DONE time, residual and comparator decisions of the first integrator.

    With per_step, each step's DONE time (the whole phase where DONE1 never
    came), signed residual, count of wrong decisions and signed drop of Vg1
    from the last decision to DONE1 are added as done_ns_N, residual_mv_N,
    wrong_decisions_N and done_drop_mv_N.
    """
    times, edges = done_edges_per_integration(record, reset_cycles, cycles, vdd)
    missed = sum(1 for edge in edges if edge is None)
    if missed == cycles:
        raise RecordError("DONE1 never rose")

    threshold = vdd / 2
    phase_edges = rising_edges(record, "v(ph2)", threshold)
    latch_edges = rising_edges(record, LATCH, threshold)
    positive_edges = rising_edges(record, POSITIVE, threshold)
    negative_edges = rising_edges(record, NEGATIVE, threshold)

    delays, residuals, drops, decided_vg, decided_signs, steps = [], [], [], [], [], {}
    for number, (start, stop, edge) in enumerate(
            zip(times["phase_start"] - 10e-9, times["phase_end"], edges), start=1):
        phase = first_edge_after(phase_edges, start, stop)
        if phase is None:
            raise RecordError("PH2 did not rise in an integration")

        # every decision from the PH2 rise on
        decisions, signs = phase_decisions(latch_edges, positive_edges, negative_edges,
                                           phase, stop, edge)
        vg_at_latch = (differential(record, "v(xint1.vgp)", "v(xint1.vgn)", decisions)
                       if decisions.size else np.empty(0))
        wrong = measure.wrong_decisions(vg_at_latch, signs)
        decided_vg.extend(vg_at_latch)
        decided_signs.extend(signs)

        if edge is None:
            steps[f"done_ns_{number}"] = float(PERIOD / 2 * 1e9)
            steps[f"wrong_decisions_{number}"] = int(np.count_nonzero(wrong))
            continue
        if not decisions.size:
            raise RecordError(f"DONE1 of integration {number} follows no latch edge")

        # DONE time, residual and drop
        delays.append(edge - phase)
        residuals.append(float(differential(record, "v(xint1.vgp)", "v(xint1.vgn)", [edge])[0]))
        drops.append(residuals[-1] - float(vg_at_latch[-1]))
        steps[f"done_ns_{number}"] = delays[-1] * 1e9
        steps[f"residual_mv_{number}"] = residuals[-1] * 1e3
        steps[f"wrong_decisions_{number}"] = int(np.count_nonzero(wrong))
        steps[f"done_drop_mv_{number}"] = drops[-1] * 1e3

    first = next(edge for edge in edges if edge is not None)
    vg_cm = 0.5 * (sample(record, "v(xint1.vgp)", first) + sample(record, "v(xint1.vgn)", first))
    figures = {
        "done_ns": max(delays) * 1e9 if missed == 0 else float(PERIOD / 2 * 1e9),
        "residual_mv": measure.worst_residual(residuals) * 1e3,
        "missed_done": missed,
        "vg_cm_first_done_v": float(vg_cm[0]),
        "wrong_decision_mv": measure.worst_wrong_decision(decided_vg, decided_signs) * 1e3,
        "done_drop_mv": measure.worst_signed(drops) * 1e3,
    }
    if per_step:
        figures.update(steps)
    return figures


def offset_figures(record, reset_cycles, cycles, vdd):
    """Input-referred offset from the charge across Ci1, first DONE to last DONE."""
    _, edges = done_edges_per_integration(record, reset_cycles, cycles, vdd)
    if edges[0] is None or edges[-1] is None:
        raise RecordError("the first or the last integration has no DONE1")
    vci = []
    for edge in (edges[0], edges[-1]):
        positive = sample(record, "v(vo1p)", edge) - sample(record, "v(xint1.vgp)", edge)
        negative = sample(record, "v(vo1n)", edge) - sample(record, "v(xint1.vgn)", edge)
        vci.append(float(positive[0] - negative[0]))
    offset = measure.offset_from_ci_charge(vci[0], vci[1], integrations=cycles - 1)
    return {"offset_mv": offset * 1e3}


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a modulator or integrator record")
    parser.add_argument("kind", choices=("modulator", "step", "offset"))
    parser.add_argument("--reset-cycles", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--window", type=int)
    parser.add_argument("--record", default="record.txt")
    parser.add_argument("--per-step", action="store_true",
                        help="step: print each step's DONE time and residual too")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 1
    try:
        record = read_wrdata(folder / args.record)
        if args.kind == "modulator":
            figures = modulator_figures(record, args.reset_cycles, args.cycles, vdd, args.window)
        elif args.kind == "step":
            figures = step_figures(record, args.reset_cycles, args.cycles, vdd, args.per_step)
        else:
            figures = offset_figures(record, args.reset_cycles, args.cycles, vdd)
        figures["cpu_s"] = cpu_seconds(folder / "run.log")
    except RecordError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
