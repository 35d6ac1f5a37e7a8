"""Cold start of the loop model under the logic, from en to lock"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from sawyer.logicbench import cold_start_cases, compile_bench, read_band_table, run_case


@dataclass
class ColdStarts:
    """Lock time of each reference placement, in µs from en, and the lines that each run missed.

    A placement whose oscillator never stayed within the band reads infinity.
    """

    times_us: dict
    references_hz: dict
    misses: dict = field(default_factory=dict)

    @property
    def worst_us(self):
        if not self.times_us:
            raise ValueError("no placement was run")
        return max(self.times_us.values())

    @property
    def worst_name(self):
        return max(self.times_us, key=self.times_us.get)


def lock_times(parameter_file, folder, image=None, log=print):
    """Run the logic around the model from en rising to lock at each reference placement.

    The placements are those of the logic bench's cold starts, at 0.1, 0.5 and 0.9 of the bank step
    around 4.0 GHz and on both sides of the nearest code boundary, each made by moving the
    reference. The lock time runs from en until the oscillator's mean over 16 feedback periods
    stays within 100 ppm of 32 times the reference.
    """
    folder = Path(folder)
    table = read_band_table(parameter_file)
    image = image or compile_bench(folder)
    result = ColdStarts({}, {})
    for case in cold_start_cases(table):
        log(f"cold start {case.name}: reference {case.reference_hz / 1e6:.4f} MHz")
        run = run_case(image, folder, parameter_file, case)
        result.times_us[case.name] = run.figures.get("lock_time_us", math.inf)
        result.references_hz[case.name] = case.reference_hz
        if run.failed or run.model_errors:
            result.misses[case.name] = run.failed + run.model_errors
        log(f"  lock time {result.times_us[case.name]:.3f} us, {run.failures} failed checks")
    return result
