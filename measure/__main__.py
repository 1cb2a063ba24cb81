import argparse
import sys

from . import figures, taps
from .wave import DataError, print_figure, read


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["function", "calibration", "settling", "stability", "power", "startup", "comparator", "cosim", "shifters", "decoder", "string"])
    parser.add_argument("data", nargs="+")
    parser.add_argument("--window-us", type=float, default=5.0, help="power: averaging window")
    parser.add_argument("--operating-point", help="startup: the bias current at full supply")
    args = parser.parse_args(argv)

    try:
        if args.bench == "stability":
            results = figures.stability(args.data)
        elif args.bench == "startup":
            if args.operating_point is None:
                parser.error("startup needs --operating-point")
            operating = figures.operating_current(args.operating_point)
            results = {"operating_ua": operating * 1e6}
            for index, path in enumerate(args.data):
                for name, value in figures.startup(read(path), operating).items():
                    if name != "operating_ua":
                        results[f"{name}_{index}"] = value
            results["settled_us"] = max(results[f"settled_us_{index}"] for index in range(len(args.data)))
        else:
            if len(args.data) != 1:
                parser.error("one data file")
            columns = read(args.data[0], ordered=args.bench != "comparator")
            if args.bench == "power":
                results = figures.power(columns, args.window_us * 1e-6)
            elif args.bench == "string":
                results = taps.string(columns)
            else:
                results = getattr(figures, args.bench)(columns)
        for name, value in results.items():
            print_figure(name, float(value))
    except DataError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
