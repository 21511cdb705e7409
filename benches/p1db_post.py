"""After each p1db run: the gain at each level and the input 1 dB compression point."""

import os
import sys

from towline import compression


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        levels = compression.sweep(folder)
        found = compression.search(compression.gains(levels))
    except compression.CompressionError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for line in compression.printed(levels, found):
        print(line)
    if not found.found:
        print(f"Error: the gain falls by less than 1 dB up to {found.at_least_dbm:g} dBm, the top of the "
              "stepped range", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
