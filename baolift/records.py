"""Long records on the model: ripple with noise, and trim yield over many parts"""

import glob
import json
import os
import sys

import numpy as np

from baolift import model, sizing, tester, trim
from baolift.model import Comparator, Divider, ModelError, Part, Pump
from baolift.tester import ReadingError

FOLDER = os.path.join("build", "model")
DOC = "doc"
LOADS = (0.0, 100e-6, 200e-6)

# Ripple record: 1 ms at each load after the settling time, noise from a fixed seed
RIPPLE_S = 1e-3
RIPPLE_SEED = 11
HISTOGRAM_BINS = 60

# Trim record: parts drawn from the mismatch samples' sigmas
PARTS = 1000
PARTS_SEED = 5
TRIM_LIMIT_PCT = 1.0

# A PNG is copied into doc/ only when it is this small
DOC_PNG_BYTES = 60_000


class RecordError(Exception):
    pass


def load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None


def part_from(record):
    try:
        return Part(Pump(record["pump"]["voc_v"], record["pump"]["resistance_ohm"]),
                    Comparator(record["comparator"]["offset_v"], record["comparator"]["noise_v"]),
                    Divider(tuple(record["divider"]["ratios"]), record["divider"]["conductance_s"]))
    except (KeyError, TypeError) as error:
        raise RecordError(f"parameter record lacks {error}") from None


def corner_parameters(corner):
    pattern = os.path.join(FOLDER, corner, "spec", "model", corner, "model.json")
    found = glob.glob(pattern)
    if len(found) != 1:
        raise RecordError(f"{pattern}: {len(found)} parameter files, one expected")
    return load_json(found[0])


def histogram_png(path, title, runs):
    # Imported here, so that the benches and tests never need matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for label, values in runs:
        axes.hist(values * 1e3, bins=HISTOGRAM_BINS, histtype="step", density=True, label=label)
    axes.set_xlabel("vout (mV above 5 V)")
    axes.set_ylabel("share of the time per mV")
    axes.set_title(title)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def copy_small(path):
    if os.path.getsize(path) < DOC_PNG_BYTES:
        target = os.path.join(DOC, os.path.basename(path))
        with open(path, "rb") as source, open(target, "wb") as handle:
            handle.write(source.read())
        return target
    return None


def ripple(corners):
    rows = []
    for corner in corners:
        record = corner_parameters(corner)
        part = part_from(record)
        code = record.get("code", model.CODES // 2)
        rng = np.random.default_rng(RIPPLE_SEED)
        runs = []
        for load in LOADS:
            # Settle, then keep 1 ms of the output with the comparator noise at each decision
            settle = model.SETTLE_S
            edges = int(round((settle + RIPPLE_S) / model.EDGE_S))
            run = model.simulate(part, code, load, edges, part.threshold(code), rng)
            values = run.window(settle, settle + RIPPLE_S)
            average = run.average(settle, settle + RIPPLE_S)

            # Run the same part without noise for comparison
            quiet_part = Part(part.pump, Comparator(part.comparator.offset_v, 0.0), part.divider)
            quiet = model.simulate(quiet_part, code, load, edges, part.threshold(code))
            rows.append({"corner": corner, "load_ua": load * 1e6, "average_v": average,
                         "ripple_mv": float(values.max() - values.min()) * 1e3,
                         "sigma_mv": float(values.std()) * 1e3,
                         "noise_uv": part.comparator.noise_v * 1e6,
                         "quiet_average_v": quiet.average(settle, settle + RIPPLE_S),
                         "quiet_ripple_mv": quiet.ripple(settle, settle + RIPPLE_S) * 1e3})
            runs.append((f"{load * 1e6:.0f} uA", values - model.TARGET_V))
            print(f"{corner} {load * 1e6:.0f} uA: average {average:.5f} V, ripple "
                  f"{rows[-1]['ripple_mv']:.1f} mV peak to peak, "
                  f"{rows[-1]['quiet_ripple_mv']:.1f} mV without noise", flush=True)
        png = os.path.join(FOLDER, f"model_ripple_{corner}.png")
        histogram_png(png, f"Output over 1 ms at {corner}, model with comparator noise", runs)
        copied = copy_small(png)
        print(f"wrote {png}" + (f" and {copied}" if copied else ", too large for doc/"),
              flush=True)
    with open(os.path.join(FOLDER, "ripple.json"), "w") as handle:
        json.dump(rows, handle, indent=1)
    return rows


def sample_records(folder):
    paths = sorted(glob.glob(os.path.join(folder, "**", "model.json"), recursive=True))
    if not paths:
        raise RecordError(f"no sample records under {folder}")
    return [load_json(path) for path in paths]


def sigmas(samples):
    """Offset sigma, and the ratio errors split into a common part and a part for each code"""
    offsets = np.array([sample["comparator"]["offset_v"] for sample in samples])
    ratios = np.array([sample["divider"]["ratios"] for sample in samples])
    if ratios.shape[1] != model.CODES or len(samples) < 2:
        raise RecordError(f"sample ratios have shape {ratios.shape}")
    nominal = ratios.mean(axis=0)
    relative = ratios / nominal - 1
    common = relative.mean(axis=1)
    residual = relative - common[:, None]
    return {"samples": len(samples), "offset_mean_v": float(offsets.mean()),
            "offset_sigma_v": float(offsets.std(ddof=1)),
            "ratio_common_sigma": float(common.std(ddof=1)),
            "ratio_code_sigma": float(residual.std(ddof=1)),
            "noise_v": float(np.mean([sample["comparator"]["noise_v"] for sample in samples])),
            "conductance_s": float(np.mean([sample["divider"]["conductance_s"]
                                            for sample in samples])),
            "ratios": nominal.tolist()}


def trim_parts(folder):
    spread = sigmas(sample_records(folder))
    print(f"{spread['samples']} samples: offset sigma {spread['offset_sigma_v'] * 1e3:.3f} mV, "
          f"ratio sigma {spread['ratio_common_sigma'] * 100:.4f}% common and "
          f"{spread['ratio_code_sigma'] * 100:.4f}% for each code", flush=True)

    # The pump from the sizing analysis at tt, as in the trim_yield bench
    sized = sizing.size()
    pump = Pump.analysis(tester.SUPPLY_V, sized.vdrv_v, sized.c_pf * 1e-12, sized.ctop_ff * 1e-15)
    nominal = np.array(spread["ratios"])

    rng = np.random.default_rng(PARTS_SEED)
    results = []
    for index in range(PARTS):
        offset = spread["offset_mean_v"] + spread["offset_sigma_v"] * rng.standard_normal()
        ratios = nominal * (1 + spread["ratio_common_sigma"] * rng.standard_normal()
                            + spread["ratio_code_sigma"] * rng.standard_normal(model.CODES))
        part = Part(pump, Comparator(offset, spread["noise_v"]),
                    Divider(tuple(ratios), spread["conductance_s"]))
        entry = {"part": index, "offset_mv": offset * 1e3, "ratio16": float(ratios[16])}
        try:
            code, _ = trim.search(tester.ModelSocket(part, rng), target=model.TARGET_V,
                                  least_step=tester.LEAST_STEP_V)
            errors = [model.error_pct(model.regulated_output(part, code, load, rng),
                                      model.TARGET_V) for load in LOADS]
            entry.update(code=code, error_pct=errors,
                         miss=any(abs(error) > TRIM_LIMIT_PCT for error in errors))
        except (trim.TrimError, ReadingError, ModelError) as error:
            entry.update(code=None, error_pct=None, miss=True, failure=str(error))
        results.append(entry)
        if (index + 1) % 100 == 0:
            print(f"{index + 1} parts trimmed", flush=True)

    errors = np.array([entry["error_pct"] for entry in results if entry["error_pct"]])
    codes = [entry["code"] for entry in results if entry["code"] is not None]
    summary = {"parts": PARTS, "seed": PARTS_SEED, "sigmas": spread,
               "misses": [entry for entry in results if entry["miss"]],
               "error_pct_min": errors.min(axis=0).tolist(),
               "error_pct_max": errors.max(axis=0).tolist(),
               "error_pct_sigma": errors.std(axis=0).tolist(),
               "codes": {str(code): codes.count(code) for code in sorted(set(codes))}}
    with open(os.path.join(FOLDER, "trim_parts.json"), "w") as handle:
        json.dump({"summary": summary, "parts": results}, handle, indent=1)
    print(f"{len(summary['misses'])} of {PARTS} parts miss +-{TRIM_LIMIT_PCT}%", flush=True)
    for load, low, high in zip(LOADS, summary["error_pct_min"], summary["error_pct_max"]):
        print(f"{load * 1e6:.0f} uA: error from {low:+.3f} to {high:+.3f}%", flush=True)
    return summary


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    os.makedirs(FOLDER, exist_ok=True)
    try:
        if len(argv) >= 2 and argv[0] == "ripple":
            ripple(argv[1:])
        elif len(argv) == 2 and argv[0] == "trim":
            trim_parts(argv[1])
        else:
            print("usage: python3 -m baolift.records ripple CORNER... | trim FOLDER",
                  file=sys.stderr)
            return 2
    except (RecordError, ModelError, OSError) as error:
        print(f"record failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
