"""Mean, sigma, extremes and 3-sigma of a figure over the sample folders of a signoff sim run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model.measure import MeasureError, read_figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench_dir", type=Path, help="build/signoff/<config>.sim.<bench>/spec/<bench>")
    parser.add_argument("figure")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args()

    values = []
    for sample in range(1, args.samples + 1):
        log = args.bench_dir / f"tt_sample_{sample}" / "run.log"
        try:
            figures = read_figures(log)
        except (MeasureError, OSError) as error:
            print(f"mismatch_summary: {error}", file=sys.stderr)
            return 1
        if args.figure not in figures:
            print(f"mismatch_summary: no {args.figure} in {log}", file=sys.stderr)
            return 1
        values.append(figures[args.figure])

    values = np.array(values)
    mean, sigma = values.mean(), values.std(ddof=1)
    print(f"{args.figure}: {len(values)} samples, mean {mean:.5g}, sigma {sigma:.4g}, "
          f"min {values.min():.5g}, max {values.max():.5g}, "
          f"mean - 3 sigma {mean - 3 * sigma:.5g}, mean + 3 sigma {mean + 3 * sigma:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
