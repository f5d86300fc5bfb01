# =============================================================================
# logic.py  --  trim search logic bench and reset test
# =============================================================================

import argparse
import os
import re
import subprocess
import sys

from sourwood.post import report

RTL = ["rtl/trim_search.sv"]
MODEL = "benches/logic/channel_model.sv"
BENCH = "benches/logic/trim_search_tb.sv"
RESET_TEST = "benches/logic/reset_test.sv"


class LogicError(ValueError):
    pass


def figure(text, name):
    """The one integer printed as "name = N" in a simulation's output."""
    values = []
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2 or words[0].strip() != name:
            continue
        value = words[1].strip()
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is not a count: {line.strip()}")
        values.append(int(value))
    if len(values) != 1:
        raise LogicError(f"{name} printed {len(values)} times, once expected")
    return values[0]


def run(command, run_dir, log_name):
    """Run one step in the run folder, keep its log and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, log_name), "w") as file:
        file.write(log)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return log


# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------

def logic_bench(run_dir, sources):
    """Failed checks of the Verilator bench."""
    build = run(["verilator", "--binary", "--timing", "-j", "2",
                 "--Mdir", "trim_search_tb", "--top-module", "trim_search_tb",
                 "-o", "trim_search_tb", *sources], run_dir, "verilator.log")

    # gcc 12.2 miscompiles -march=native code on some hosts
    if "-march=native" in build:
        raise LogicError("the bench was compiled with -march=native, see verilator.log")

    log = run([os.path.join(run_dir, "trim_search_tb", "trim_search_tb")],
              run_dir, "trim_search_tb.log")
    return figure(log, "failures")


def reset_test(run_dir, sources):
    """Unknown outputs seen by the Icarus reset test."""
    run(["iverilog", "-g2012", "-o", "reset_test.vvp", "-s", "reset_test", *sources],
        run_dir, "iverilog.log")
    log = run(["vvp", "-n", "reset_test.vvp"], run_dir, "reset_test.log")
    return figure(log, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(prog="sourwood.logic")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.run_dir:
        print("sourwood.logic: give --run-dir or run it as a signoff command bench",
              file=sys.stderr)
        sys.exit(1)

    def figures():
        run_dir = os.path.abspath(args.run_dir)
        os.makedirs(run_dir, exist_ok=True)
        rtl = [os.path.abspath(path) for path in RTL]
        model = os.path.abspath(MODEL)
        yield "failures", logic_bench(run_dir, [os.path.abspath(BENCH), model, *rtl])
        yield "unknown_outputs", reset_test(run_dir, [os.path.abspath(RESET_TEST), model, *rtl])

    report("sourwood.logic", figures)


if __name__ == "__main__":
    main()
