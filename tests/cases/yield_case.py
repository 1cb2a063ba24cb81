"""A yield table with known spreads, in the layout of the model's yield.csv, for the plot tests."""
import sys

import numpy as np

HEADER = "sample,offset_before_mv,trim_code,offset_mv,worst_error_lsb"


def write(path, samples=2000, seed=7, sigma_mv=5.0, step_mv=1.0):
    """Offsets beyond the trim range end at a rail, so a few samples miss the 2 mV limit."""
    generator = np.random.default_rng(seed)
    before = generator.normal(0.0, sigma_mv, samples)
    code = np.clip(np.round(15.5 - before / step_mv), 0, 31)
    after = before + step_mv * (code - 15.5)
    error = np.abs(generator.normal(0.05, 0.05, samples)) + np.abs(after) / 17.4
    with open(path, "w") as handle:
        handle.write(HEADER + "\n")
        for row in zip(range(samples), before, code, after, error):
            handle.write(f"{row[0]},{row[1]:.4f},{int(row[2])},{row[3]:.4f},{row[4]:.4f}\n")
    return path


if __name__ == "__main__":
    write(sys.argv[1])
