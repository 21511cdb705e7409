"""After the cancel run: the lower IIP3 with the aux path and with SB open, and the gain between them."""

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
        if set(found) != {False, True}:
            raise twotone.TwoToneError("the cancel run needs levels with the aux path and with SB open")
        for sbopen, prefix in ((False, "aux"), (True, "open")):
            print(f"{prefix}:")
            for line in twotone.printed(found[sbopen], f"iip3_{prefix}"):
                print(line)
        aux, aux_decided = twotone.lower(found[False], need_one=False)
        removed, removed_decided = twotone.lower(found[True])
    except twotone.TwoToneError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if not removed_decided:
        print("Error: the lower IIP3 with SB open is not decided", file=sys.stderr)
        return 1
    print(f"iip3_open_dbm = {removed.iip3_dbm:.6g}")
    if not aux_decided:
        # a bound, printed and not met
        print(f"iip3_gain_db_at_least = {aux.iip3_dbm - removed.iip3_dbm:.6g}")
        print(f"Error: the lower IIP3 with the aux path is not decided; {aux.product} is at least "
              f"{aux.iip3_dbm:.2f} dBm from its floor", file=sys.stderr)
        return 1
    print(f"iip3_aux_dbm = {aux.iip3_dbm:.6g}")
    print(f"iip3_gain_db = {aux.iip3_dbm - removed.iip3_dbm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
