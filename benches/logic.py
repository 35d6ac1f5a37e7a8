#!/usr/bin/env python3
"""Logic bench"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import print_figures, run_bench  # noqa: E402
from sawyer.logicbench import (  # noqa: E402
    RESET_BENCH, LogicError, calibration_cases, cold_start_cases, compile_bench, missing_checks, read_band_table,
    run_case, run_image, sequence_cases,
)

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]

# The cases inside the search's threshold, and those of the sequencer, the lock detector and the
# registers, run on the typical fit alone to keep the bench short
SEQUENCE_CORNER = "tt"


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=ROOT / "model" / "params",
                        help="folder of the model's parameter files, one CORNER.par for each corner")
    parser.add_argument("--out", type=Path, default=None, help="run folder (default: $SIGNOFF_DIR)")
    return parser.parse_args()


def main():
    began = time.process_time()
    options = arguments()
    folder = options.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        raise LogicError("no run folder: give --out or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Compile the logic with its two testbenches
    print("logic: compiling the logic with the model and the testbench", flush=True)
    image = compile_bench(folder)
    reset_image = compile_bench(folder, RESET_BENCH, model=False)

    # Run every case at its corner
    failures = 0
    missed = []
    flagged = None
    for corner in CORNERS:
        parameter_file = options.parameters / f"{corner}.par"
        table = read_band_table(parameter_file)
        cases = cold_start_cases(table)
        for case in calibration_cases(table):
            if case.kind == "calibration_error" or corner == SEQUENCE_CORNER:
                cases.append(case)
        if corner == SEQUENCE_CORNER:
            cases += sequence_cases(table)
        for case in cases:
            name = f"{corner}_{case.name}"
            case.name = name
            print(f"logic: {name}, reference {case.reference_hz / 1e6:.4f} MHz", flush=True)
            spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            result = run_case(image, folder / corner, parameter_file, case)
            spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - spent
            for line in result.failed + result.model_errors:
                print(f"  miss: {line}")
                missed.append(name)
            failures += result.failures

            # Every case checks the output stage's reset
            for check in missing_checks(result):
                print(f"  miss: no {check} check in the log")
                missed.append(name)
                failures += 1
            if "lock_time_us" in result.figures:
                print(f"  lock time {result.figures['lock_time_us']:.3f} us")
            if case.name == f"{SEQUENCE_CORNER}_slow_outside":
                if "cal_error_flagged" not in result.figures:
                    raise LogicError(f"{name} printed no cal_error_flagged")
                flagged = result.figures["cal_error_flagged"]
            print(f"  {len(result.checks)} checks, {len(result.failed)} failed, {len(result.model_errors)} model errors, "
                  f"{spent:.1f} CPU-s", flush=True)
    if flagged is None:
        raise LogicError("the case with a reference too slow for every band did not run")

    # Reset test
    print("logic: reset test", flush=True)
    reset = run_image(reset_image, folder / "reset", "reset", [])
    if "unknown_outputs" not in reset.figures:
        raise LogicError("the reset test printed no unknown_outputs")
    for line in reset.failed:
        print(f"  miss: {line}")
    failures += reset.failures
    print(f"  {len(reset.checks)} checks, {reset.failures} failed", flush=True)

    if missed:
        print("cases with a miss: " + ", ".join(sorted(set(missed))))
    print_figures({
        "failures": failures,
        "cal_error_flagged": flagged,
        "unknown_outputs": reset.figures["unknown_outputs"],
    })
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench CPU {time.process_time() - began:.1f} s in python, "
          f"{children.ru_utime + children.ru_stime:.1f} s in Icarus")


if __name__ == "__main__":
    run_bench(main, "logic")
