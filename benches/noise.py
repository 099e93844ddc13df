#!/usr/bin/env python3
#============================================================================
# noise.py  noise estimate from the held stage and its capacitances
#============================================================================
"""Runs at one corner, in $SIGNOFF_DIR: the sampler's capacitance runs and
the held stage's noise spectra, then prints the noise estimate.

    python3 benches/noise.py
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def main():
    folder = model.run_decks(("model_caps", "noise"))
    figures = measure.noise(folder, float(model.setting("SIGNOFF_TEMP")))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
