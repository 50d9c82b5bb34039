# Mean and relative sigma of one row's mismatch samples, from the sign-off tool's values.csv

import argparse
import csv

import numpy as np

import wavefile as wf

SAMPLE = " sample "


def main():
    parser = argparse.ArgumentParser(description="Relative sigma of a row's mismatch samples.")
    parser.add_argument("file", help="values.csv written by signoff sim")
    parser.add_argument("row", help="row name, for example gm_40_mismatch")
    parser.add_argument("--budget-pct", type=float, help="print whether sigma / mean is within this budget (%%)")
    parser.add_argument("--least", type=int, default=2, help="fewest samples accepted (default 2)")
    args = parser.parse_args()

    path = wf.resolve(args.file)
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise wf.WaveError(f"cannot read {path}: {error.strerror}")
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise wf.WaveError(f"{path}: no row, where and value columns")

    values = []
    for line, record in enumerate(records, start=2):
        if record["row"] == args.row and SAMPLE in (record["where"] or ""):
            values.append(wf.parse_number((record["value"] or "").strip(), f"{path}:{line}"))
    if len(values) < args.least:
        raise wf.WaveError(f"{path}: {len(values)} samples of row {args.row}, need at least {args.least}")

    values = np.array(values)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    if mean == 0:
        raise wf.WaveError(f"{path}: mean of row {args.row} is zero")
    sigma_pct = 100 * sigma / abs(mean)
    figures = [("samples", len(values)), ("mean", mean), ("sigma", sigma), ("sigma_pct", sigma_pct),
               ("least", float(values.min())), ("greatest", float(values.max()))]
    wf.report(figures)
    if args.budget_pct is not None:
        verdict = "within" if sigma_pct <= args.budget_pct else "over"
        print(f"sigma {sigma_pct:.3g} % is {verdict} the {args.budget_pct:g} % budget")


if __name__ == "__main__":
    wf.run(main)
