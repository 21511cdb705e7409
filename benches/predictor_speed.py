"""Time of one Volterra IIP3 evaluation against one two-tone transient of the schematic, at tt."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from towline import compare, design, extract, predict, volterra  # noqa: E402

EVALUATIONS = 1000
FOLDER = Path("build/predict/speed")


def main():
    chosen = design.read(extract.DESIGN)
    corner = extract.corner("tt")
    predictor = predict.Predictor(chosen, corner)
    bias = predictor.design_bias()
    circuit = predictor.circuit(bias)

    volterra.iip3_dbm(circuit, *predictor.tones)
    begin = time.perf_counter()
    for _ in range(EVALUATIONS):
        volterra.iip3_dbm(circuit, *predictor.tones)
    evaluation = (time.perf_counter() - begin) / EVALUATIONS

    point = compare.Point("design", bias.vbm, bias.vba, False)
    compare.write_run(FOLDER, corner, point, predict.LEVELS_DBM[-1], chosen)
    begin = time.perf_counter()
    compare.run(FOLDER, reuse=False)
    transient = time.perf_counter() - begin

    print(f"one IIP3 evaluation   {evaluation * 1e3:.4f} ms (mean of {EVALUATIONS})")
    print(f"one two-tone transient {transient:.1f} s (300 ns at {compare.STEP_S * 1e12:g} ps, one thread)")
    print(f"ratio                 {transient / evaluation:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
