#!/usr/bin/env python3
"""Command bench for the Safvane blocks and the closed transistor loop: one stage a call."""

import argparse
import importlib
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harness  # noqa: E402
from model import measure  # noqa: E402

STAGES = sorted(path.stem for path in (Path(__file__).parent / "stages").glob("*.py") if path.stem != "__init__")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=STAGES)
    parser.add_argument("--corner", choices=sorted(harness.CORNERS), help="design run outside signoff")
    parser.add_argument("--stand-in", action="append", default=[], choices=harness.CELLS,
                        help="design run: use benches/behavioural/CELL.spice for this block")
    parser.add_argument("--folder", help="design run: where the decks and logs go")
    parser.add_argument("--temp", type=float, help="design run: this temperature in place of the corner's")
    parser.add_argument("--vdd", type=float, help="design run: this supply in place of the corner's")
    parser.add_argument("--extracted", action="append", default=[], choices=harness.CELLS,
                        help="design run: use build/extracted/CELL.spice for this drawn block")
    parser.add_argument("--sample", type=int, help="design run: the mismatch of signoff's sample K (seed K)")
    parser.add_argument("--spice-jobs", type=int, help="design run: at most this many ngspice runs at once")
    stage_name = next((word for word in sys.argv[1:] if word in STAGES), None)
    stage = importlib.import_module(f"stages.{stage_name}") if stage_name else None
    if stage and hasattr(stage, "add_arguments"):
        stage.add_arguments(parser)
    options = parser.parse_args()

    started = time.time()
    if options.corner:
        folder = Path(options.folder or tempfile.mkdtemp(prefix="safvane-"))
        setup = harness.for_design(options.corner, set(options.stand_in), folder, set(options.extracted))
        if options.temp is not None or options.vdd is not None:
            setup = harness.at_conditions(setup, options.temp, options.vdd)
        if options.sample is not None:
            setup = harness.sampled(setup, options.sample)
        if options.spice_jobs is not None:
            harness.limit_spice_runs(options.spice_jobs)
    else:
        design_only = (options.stand_in, options.extracted, options.temp, options.vdd, options.sample,
                       options.spice_jobs)
        if any(value not in (None, []) for value in design_only):
            raise harness.BenchError("--stand-in, --extracted, --temp, --vdd, --sample and --spice-jobs are for "
                                     "design runs only")
        setup = harness.from_signoff()
    try:
        stage.run(setup, options)
    except measure.MeasureError as error:
        raise harness.BenchError(str(error)) from None
    print(f"wall_time_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except harness.BenchError as error:
        print(f"mdll: {error}", file=sys.stderr)
        sys.exit(1)
