# =============================================================================
# thd.py  --  THD of the channel output tone
# =============================================================================

import argparse

from sourwood.measure import read_wrdata, thd_db
from sourwood.post import report, run_path


def main():
    parser = argparse.ArgumentParser(prog="sourwood.thd")
    parser.add_argument("file", help="wrdata file with one real vector against time")
    parser.add_argument("--f0", type=float, default=1e3, help="tone frequency in Hz")
    parser.add_argument("--harmonics", type=int, default=5, help="highest harmonic counted")
    args = parser.parse_args()

    def figures():
        t, (v,) = read_wrdata(run_path(args.file), 1)
        yield "thd_db", thd_db(t, v, args.f0, args.harmonics)

    report("sourwood.thd", figures)


if __name__ == "__main__":
    main()
