# ---------------------------------------------------------------------------
# sndr_bench.py  block decks, fit and model SNDR at one corner
# ---------------------------------------------------------------------------
import argparse
import sys

from . import fit, model
from .core_bench import fit_blocks
from .records import RecordError
from .spice import SpiceError, environment

SAMPLES = 2 ** 15


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the model fitted at this corner")
    parser.add_argument("--amplitude-dbfs", type=float, default=-3.0)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        _, _, folder = environment()
        params = fit_blocks(folder)
        work = folder / "model"
        image = model.compile_model(work)
        point = model.run_point(image, params, work, args.amplitude_dbfs, args.samples, args.seed)
    except (SpiceError, RecordError, fit.FitError, model.ModelError) as error:
        print(f"sndr_bench: {error}", file=sys.stderr)
        return 1
    print(f"samples = {args.samples}")
    print(f"tone_hz = {point['tone_hz']:.6g}")
    print(f"model_cpu_s = {point['cpu_s']:.2f}")
    print(f"sndr_db = {point['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
