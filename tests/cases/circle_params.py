#!/usr/bin/env python3
"""Generator of model_params_tt_circle.txt: the tt parameter file with its rx table made a circle of codes."""
import dataclasses
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from noonecho import model  # noqa: E402

SOURCE = HERE / "model_params_tt.txt"
TARGET = HERE / "model_params_tt_circle.txt"


def circle(params):
    """64 rx codes one sixty-fourth of a clock period apart from the source's code 0, the rest unchanged."""
    step = 2 * params.ui_ps / model.RX_PHASE_CODES
    sample = params.sample_ps[0] + step * np.arange(model.RX_PHASE_CODES)
    notes = [f"Written by tests/cases/circle_params.py from {SOURCE.name}. Do not edit by hand; run the generator.",
             f"sample_ps is a circle of {model.RX_PHASE_CODES} codes {step:g} ps apart from the source's code 0, as a "
             "delay-locked line gives; far_centre_ps is the source pulse's own. The source's notes follow."]
    return dataclasses.replace(params, sample_ps=list(sample), format=model.FORMAT, notes=notes + params.notes)


if __name__ == "__main__":
    model.write_params(circle(model.read_params(SOURCE)), TARGET)
