# =============================================================================
# post.py  --  shared command-line handling of the post scripts
# =============================================================================

import os
import sys


def run_path(name):
    """Resolve a relative result file against $SIGNOFF_DIR when it is set.

    signoff starts post scripts in the project root while the deck writes
    into its own run folder.
    """
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not os.path.isabs(name):
        return os.path.join(run_dir, name)
    return name


def report(program, figures):
    """Print figures as "name = number", or the error and exit 1."""
    try:
        lines = [f"{name} = {value:.6g}" for name, value in figures()]
    except (OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


def command_bench(program, figures):
    """report() for a signoff command bench, which reads its run from the environment."""
    try:
        report(program, figures)
    except KeyError as error:
        print(f"{program}: {error} is not set; run it as a signoff command bench", file=sys.stderr)
        sys.exit(1)
