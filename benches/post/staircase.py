import argparse
import sys

import measure


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settled MSB staircase against its endpoint line")
    measure.add_common_arguments(parser, "staircase")
    parser.add_argument("--png", help="write a plot of the staircase and its error")
    args = parser.parse_args(argv)

    def figures():
        words, _, waves = measure.load_run(args, "staircase")
        codes = [word["code"] for word in words]
        values = measure.settled_values(waves, words)
        result, errors = measure.linearity(codes, values)
        result.update(measure.bias_kick(waves, words))
        if args.png:
            import plot_staircase
            plot_staircase.write_png(args.png, codes, values, errors)
        return result

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
