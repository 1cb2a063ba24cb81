"""A yield table with known spreads, in the layout of the model's yield.csv, for the plot tests."""
import sys

import numpy as np

HEADER = ("sample,offset_before_mv,offset_p_before_mv,trim_code,trim_p_code,offset_mv,offset_p_mv,"
          "worst_error_lsb,worst_mirrored_error_lsb,dc_residue_mv")


def write(path, samples=2000, seed=7, sigma_mv=5.0, step_mv=1.0):
    """Offsets beyond the trim range end at a rail, so a few samples miss the 2 mV limit."""
    generator = np.random.default_rng(seed)
    columns = []
    for _ in range(2):
        before = generator.normal(0.0, sigma_mv, samples)
        code = np.clip(np.round(15.5 - before / step_mv), 0, 31)
        after = before + step_mv * (code - 15.5)
        error = np.abs(generator.normal(0.05, 0.05, samples)) + np.abs(after) / 17.4
        columns.append((before, code, after, error))
    (before, code, after, error), (before_p, code_p, after_p, error_p) = columns
    residue = np.abs(after + after_p) / 2
    with open(path, "w") as handle:
        handle.write(HEADER + "\n")
        for index in range(samples):
            handle.write(f"{index},{before[index]:.4f},{before_p[index]:.4f},{int(code[index])},{int(code_p[index])},"
                         f"{after[index]:.4f},{after_p[index]:.4f},{error[index]:.4f},{error_p[index]:.4f},"
                         f"{residue[index]:.4f}\n")
    return path


if __name__ == "__main__":
    write(sys.argv[1])
