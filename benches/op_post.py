"""After each op run: aux to main ratio, and the currents against the design at the typical corner."""

import os
import sys
from pathlib import Path

from towline import operating, runlog


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        values = runlog.logged(Path(folder) / "run.log", operating.NAMES)
        found = operating.figures(values)
        operating.check(found, os.environ.get("SIGNOFF_CORNER", ""))
    except (runlog.LogError, operating.OperatingError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
