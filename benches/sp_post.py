"""After each sp run: least mu over the band, and the Touchstone data checked against the bench's .ac runs."""

import os
import sys
from pathlib import Path

from towline import runlog, twoport

TOUCHSTONE = "lna.s2p"
AC_DATA = "lna_ac.txt"
LOW_HZ = 0.1e9
HIGH_HZ = 6e9
ABOVE_HZ = 0.5e9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    try:
        # both data sets on the resistances the deck used, and its band centre
        resistances = runlog.logged(folder / "run.log", ("rsource", "rload", "fcentre_hz"))
        source_ohm, load_ohm, centre_hz = resistances["rsource"], resistances["rload"], resistances["fcentre_hz"]
        network = twoport.renormalised(twoport.read(folder / TOUCHSTONE), source_ohm, load_ohm)
        ac = twoport.read_ac(folder / AC_DATA, source_ohm, load_ohm)
        twoport.same_grid(network, ac)

        # stability
        frequencies, s = twoport.band(network, LOW_HZ, HIGH_HZ)
        values = twoport.mu(s)
        where, mu_min = twoport.least(frequencies, values)
        where_above, mu_min_above = twoport.least(frequencies, values, above_hz=ABOVE_HZ)

        # agreement of sp and .ac
        for frequency in (centre_hz, where, where_above):
            twoport.compare(twoport.decibels_at(network, frequency), twoport.decibels_at(ac, frequency), frequency)
    except (runlog.LogError, twoport.TwoPortError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"mu_min = {mu_min:.6g}")
    print(f"mu_min_ghz = {where / 1e9:.6g}")
    print(f"mu_min_above_500mhz = {mu_min_above:.6g}")
    print(f"mu_min_above_500mhz_ghz = {where_above / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
