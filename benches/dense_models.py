"""Both models over the dense aux-bias sweep of two-tone transients (python -m towline.compare --dense), at tt."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from towline import compare, design, extract, predict, twotone, volterra, wnl  # noqa: E402

PIN_DBM = -50.0
OUT = Path("build/predict/dense_models.txt")


def main():
    chosen = design.read(extract.DESIGN)
    predictor = predict.Predictor(chosen, extract.corner("tt"))
    bias = predictor.design_bias()
    null = predictor.null(bias.vbm)
    offsets = np.array(compare.DENSE_OFFSETS_V)
    vbas = null + offsets
    load = chosen.spec.load_ohm
    amplitude = compare.emf_amplitude(predictor.values["rs"], PIN_DBM)

    levels, figures = [], []
    for offset in offsets:
        logged, level = compare.read(compare.FOLDER / f"{offset * 1e3:+.0f}mV_{-PIN_DBM:g}", PIN_DBM, chosen.spec)
        levels.append(level)
        figures.append(logged)
    circuits = predictor.sweep(bias.vbm, vbas)
    network, _ = wnl.aux_sweep(predictor, bias.vbm, vbas)
    at_load = lambda volts: np.array([twotone.dbm(value, load) for value in volts])

    lines = []
    for tones in predictor.products:
        simulated = np.array([level.product(tones.name).im3_dbm for level in levels])
        decided = np.array([level.product(tones.name).decided for level in levels])
        impedances = np.array([logged[tones.figure(tones.product)] for logged in figures])
        by_volterra = at_load(0.75 * amplitude ** 3 * np.abs(volterra.h3(circuits, tones.first, tones.second)) * impedances)
        by_wnl = at_load(0.75 * amplitude ** 3 * np.abs(wnl.solve(network, tones.first, tones.second).h3))

        lines += [f"IM3 at {tones.name} at the load at {PIN_DBM:g} dBm a tone, aux bias over the Volterra null {null:.4f} V "
                  "+- 50 mV, tt, schematic",
                  f"{'offset mV':>9} {'vba V':>7} {'sim dBm':>8} {'decided':>7} {'Volterra':>8} {'diff':>6} {'WNL':>8} {'diff':>6}"]
        for index in range(0, offsets.size, 5):
            lines.append(f"{offsets[index] * 1e3:+9.0f} {vbas[index]:7.4f} {simulated[index]:8.2f} {'yes' if decided[index] else 'no':>7} "
                         f"{by_volterra[index]:8.2f} {by_volterra[index] - simulated[index]:+6.2f} {by_wnl[index]:8.2f} "
                         f"{by_wnl[index] - simulated[index]:+6.2f}")
        lines.append("")
        lines.append(f"{decided.sum()} of {offsets.size} levels decided at {tones.name}")
        for name, values in (("Volterra", by_volterra), ("WNL", by_wnl)):
            difference = (values - simulated)[decided]
            if not difference.size:
                lines.append(f"{name:8} no decided level to judge")
                continue
            lines.append(f"{name:8} over decided levels: largest {difference[np.argmax(np.abs(difference))]:+.2f} dB, "
                         f"rms {np.sqrt(np.mean(difference ** 2)):.2f} dB, {np.sum(np.abs(difference) > compare.MISS_DB)} beyond "
                         f"{compare.MISS_DB:g} dB")
        for name, values in (("simulated", simulated), ("Volterra", by_volterra), ("WNL", by_wnl)):
            try:
                found = f"{predict.least(vbas, 10 ** (values / 20)):.4f} V"
            except predict.PredictError as error:
                found = str(error)
            lines.append(f"least IM3, {name}: {found}")
        lines.append("")
    text = "\n".join(lines)
    print(text)
    OUT.write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
