# ----------------------------------------------------------------------------
# ccro_measure.py  figures of the ccro bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import ccro  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

FIGURES = ["lsb_ps", "spacing_min_lsb", "spacing_max_lsb", "spacing_sigma_lsb", "lock_ns",
           "ivddo_ma", "ccro_power_mw", "period_ps", "level_v"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    # the deck's own default supply when run by hand
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        figures = ccro.measure(*ccro.read(os.path.join(folder, "ccro_waves.txt")), vdd)
    except MeasureError as error:
        print(f"ccro_measure: {error}", file=sys.stderr)
        return 1

    # A ring that never settles in the intended mode has a lock time longer
    # than the run, so the run length is printed as its lower bound.
    if figures["lock_ns"] is None:
        print(f"ccro_measure: does not settle in the intended mode within the {figures['run_ns']:.3g} ns run; "
              "lock_ns is the run length, a lower bound", file=sys.stderr)
        figures["lock_ns"] = figures["run_ns"]

    for name in FIGURES:
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
