# =============================================================================
# loop.py  --  phase margins from Tian probe runs
# =============================================================================

import argparse
import os

from sourwood.measure import loop_gain_tian, phase_margin, read_wrdata
from sourwood.post import report, run_path


def loop_name(path):
    """Name of a loop from its file name, e.g. loop_xz.txt gives xz."""
    stem = os.path.splitext(os.path.basename(path))[0]
    name = stem.rsplit("_", 1)[-1]
    if not name.isidentifier():
        raise ValueError(f"{path}: no loop name after the last underscore")
    return name


def main():
    parser = argparse.ArgumentParser(prog="sourwood.loop")
    parser.add_argument("files", nargs="+",
                        help="wrdata files with the complex vectors a b c d of one loop")
    args = parser.parse_args()

    def figures():
        for path in args.files:
            name = loop_name(path)
            freq, (a, b, c, d) = read_wrdata(run_path(path), 4, complex_values=True)
            margin, crossover = phase_margin(freq, loop_gain_tian(a, b, c, d))
            yield f"pm_{name}_deg", margin
            yield f"fc_{name}_mhz", crossover / 1e6

    report("sourwood.loop", figures)


if __name__ == "__main__":
    main()
