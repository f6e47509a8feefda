#!/usr/bin/env python3
"""Yield, mean and spread of a mismatch row from the values that signoff sim writes."""
import argparse
import csv
import re
import statistics
import sys
import tomllib

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class ValuesError(Exception):
    pass


def row_limits(limits_path, row):
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            if "min" not in spec or "max" not in spec:
                raise ValuesError(f"{limits_path}: row {row} has no min and max")
            return float(spec["min"]), float(spec["max"])
    raise ValuesError(f"{limits_path}: no row {row}")


def sample_values(values_path, row):
    """Values of one row by sample number, in the order they were written."""
    samples = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{values_path}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            where = SAMPLE.match(line["where"] or "")
            if not where:
                raise ValuesError(f"{values_path}: '{line['where']}' names no sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{values_path}: '{line['value']}' is not a number") from None
            samples.setdefault(int(where.group(2)), []).append(value)
    if not samples:
        raise ValuesError(f"{values_path}: no values of {row}")
    return samples


def summary(samples, low, high):
    values = [value for group in samples.values() for value in group]
    if len(values) < 2:
        raise ValuesError("a spread needs two values or more")
    passing = [number for number, group in samples.items() if all(low <= v <= high for v in group)]
    failing = sorted(set(samples) - set(passing))
    return {
        "samples": len(samples),
        "values": len(values),
        "mean": statistics.mean(values),
        "sigma": statistics.stdev(values),
        "least": min(values),
        "greatest": max(values),
        "yield_pct": 100.0 * len(passing) / len(samples),
        "failing": failing,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff sim run")
    parser.add_argument("limits", help="the limits file that holds the row")
    parser.add_argument("row")
    parser.add_argument("--expect", type=int, help="the number of samples that must be there")
    parser.add_argument("--band", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="a narrower band to count as well")
    args = parser.parse_args(argv)
    try:
        low, high = row_limits(args.limits, args.row)
        samples = sample_values(args.values, args.row)
        if args.expect is not None and len(samples) != args.expect:
            raise ValuesError(f"{args.values}: {len(samples)} samples of {args.row}, not {args.expect}")
        result = summary(samples, low, high)
        band = summary(samples, *args.band) if args.band else None
    except (OSError, ValuesError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print(f"samples = {result['samples']}")
    print(f"values = {result['values']}")
    print(f"mean = {result['mean']:.4f}")
    print(f"sigma = {result['sigma']:.4f}")
    print(f"least = {result['least']:.4f}")
    print(f"greatest = {result['greatest']:.4f}")
    print(f"yield_pct = {result['yield_pct']:.2f}  (every value of a sample within {low:g} to {high:g})")
    print("failing samples = " + (" ".join(map(str, result["failing"])) or "none"))
    if band:
        print(f"band_yield_pct = {band['yield_pct']:.2f}  (within {args.band[0]:g} to {args.band[1]:g})")
        print("outside the band = " + (" ".join(map(str, band["failing"])) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
