"""First decision after power-down release."""

import sys

from . import decision, results


def main():
    try:
        values = decision.figures(results.read_log(results.run_folder("wakeup")))
    except (results.MissingFigure, ValueError) as error:
        sys.exit(f"wakeup: {error}")
    print(f"first_error_ua = {values['error_ua']:.6g}")
    print(f"first_point_inside = {values['point_inside']}")


if __name__ == "__main__":
    main()
