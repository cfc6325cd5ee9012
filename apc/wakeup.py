"""First decision after power-down release."""

import os
import sys

from . import decision, results


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("wakeup: give the run folder (SIGNOFF_DIR)")
    print(f"wakeup: reading {folder}/run.log", file=sys.stderr)
    try:
        values = decision.figures(results.read_log(folder))
    except (results.MissingFigure, ValueError) as error:
        sys.exit(f"wakeup: {error}")
    print(f"first_error_ua = {values['error_ua']:.6g}")
    print(f"first_point_inside = {values['point_inside']}")


if __name__ == "__main__":
    main()
