import argparse
import sys

import measure


def main(argv=None):
    parser = argparse.ArgumentParser(description="Endpoint linearity and power over the whole code range")
    measure.add_common_arguments(parser, "whole")
    args = parser.parse_args(argv)

    def figures():
        words, _, waves = measure.load_run(args, "whole")
        codes = [word["code"] for word in words]
        values = measure.settled_values(waves, words)
        result, _ = measure.linearity(codes, values)
        result.update(measure.bias_kick(waves, words))
        result["power_mw"] = measure.mean_power_mw(waves, words[0]["edge"], words[-1]["sample"])
        return result

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
