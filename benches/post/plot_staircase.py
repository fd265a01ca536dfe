import argparse
import sys

import measure


def write_png(path, codes, values, errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    upper.plot(codes, [value * 1e3 for value in values], "o-", markersize=3)
    upper.set_ylabel("vdiff settled (mV)")
    upper.grid(True)
    lower.plot(codes, errors, "o-", markersize=3)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("code")
    lower.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the settled MSB staircase and its endpoint error")
    measure.add_common_arguments(parser, "staircase")
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)

    def figures():
        words, _, waves = measure.load_run(args, "staircase")
        codes = [word["code"] for word in words]
        values = measure.settled_values(waves, words)
        _, errors = measure.endpoint_errors(codes, values)
        write_png(args.png, codes, values, errors)
        return {}

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
