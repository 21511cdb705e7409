"""After each two-tone run: both IM3 products at each level, decided against the floor, and the lower IIP3."""

import os
import sys

from towline import twotone


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = twotone.sweeps(folder)
        if set(found) != {False}:
            raise twotone.TwoToneError("the two-tone run holds a level with SB open")
        levels = found[False]
        for line in twotone.printed(levels):
            print(line)
        lowest, decided = twotone.lower(levels)
    except twotone.TwoToneError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if not decided:
        print(f"Error: the lower IIP3 is not decided; {lowest.product} is at least {lowest.iip3_dbm:.2f} dBm "
              "from its floor, under the other product's figure", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {lowest.iip3_dbm:.6g}")
    print(f"iip3_product_mhz = {lowest.product.split()[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
