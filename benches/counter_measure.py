# ----------------------------------------------------------------------------
# counter_measure.py  figures of the counter bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.counter import WAVES, measure  # noqa: E402
from measure.edges import MeasureError, read_wrdata  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_wrdata(os.path.join(folder, "counter_waves.txt"), WAVES)
        figures = measure(waves)
    except MeasureError as error:
        print(f"counter_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
