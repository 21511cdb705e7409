"""Time of a 101-point aux-bias sweep in each model against the same sweep's two-tone transients, at tt."""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from towline import compare, design, extract, predict, volterra, wnl  # noqa: E402

REPEATS = 20
# written by python -m towline.compare --dense
DENSE = compare.FOLDER / "dense.txt"
LIMIT_MS = 50.0


def transients(path=DENSE):
    """Count and ngspice seconds of the dense sweep's transients, from its report."""
    if not Path(path).is_file():
        raise SystemExit(f"error: {path} is missing; run python -m towline.compare --dense first")
    match = re.search(r"^(\d+) transients took ([\d.]+) s of ngspice", Path(path).read_text(), re.M)
    if not match:
        raise SystemExit(f"error: {path} holds no line with the transients' time")
    return int(match[1]), float(match[2])


def over_limit(sweep_seconds):
    """Names of the models whose sweep took longer than LIMIT_MS."""
    return [name for name, seconds in sweep_seconds.items() if not seconds * 1e3 <= LIMIT_MS]


def timed(task):
    task()
    begin = time.perf_counter()
    for _ in range(REPEATS):
        task()
    return (time.perf_counter() - begin) / REPEATS


def main():
    count, ngspice_s = transients()
    chosen = design.read(extract.DESIGN)
    predictor = predict.Predictor(chosen, extract.corner("tt"))
    bias = predictor.design_bias()
    null = predictor.null(bias.vbm)
    vbas = null + np.array(compare.DENSE_OFFSETS_V)
    if count != vbas.size:
        raise SystemExit(f"error: the dense sweep ran {count} transients, not {vbas.size}")

    begin = time.perf_counter()
    circuits = predictor.sweep(bias.vbm, vbas)
    volterra_build = time.perf_counter() - begin
    begin = time.perf_counter()
    network, _ = wnl.aux_sweep(predictor, bias.vbm, vbas)
    wnl_build = time.perf_counter() - begin

    volterra_s = timed(lambda: (volterra.im3_parts(circuits, *predictor.tones),
                                volterra.iip3_dbm(circuits, *predictor.tones)))
    wnl_s = timed(lambda: wnl.x_currents(network, *predictor.tones))

    print(f"{vbas.size}-point sweep of aux bias at tt, mean of {REPEATS}, coefficients already fitted")
    print(f"{'model':10} {'sweep ms':>9} {'fits s':>7} {'ratio to ngspice':>17}")
    for name, sweep_s, build_s in (("Volterra", volterra_s, volterra_build), ("WNL", wnl_s, wnl_build)):
        print(f"{name:10} {sweep_s * 1e3:9.2f} {build_s:7.2f} {ngspice_s / sweep_s:17.3g}")
    print(f"ngspice    {count} transients, {ngspice_s:.0f} s on one thread each ({DENSE})")
    slow = over_limit({"Volterra": volterra_s, "WNL": wnl_s})
    if slow:
        print(f"error: {', '.join(slow)} over {LIMIT_MS:g} ms a sweep", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
