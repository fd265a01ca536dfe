import argparse
import sys

import measure
import settle

WINDOW_BEFORE = 1e-9
WINDOW_AFTER = 6e-9


def write_png(path, time_ns, error_lsb, settle_ns):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(time_ns, error_lsb)
    for band in (-0.5, 0.5):
        axes.axhline(band, color="gray", linestyle="--", linewidth=0.8)
    axes.axvline(settle_ns, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time from the sampling clock edge (ns)")
    axes.set_ylabel("V(OUTN) - V(OUTP) - final (LSB)")
    axes.set_ylim(-3, 3)
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the 511 to 512 step of the settle bench against its 0.5 LSB band")
    measure.add_common_arguments(parser, "settle")
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)

    def figures():
        words, _, waves = measure.load_run(args, "settle")
        step, final, differential, lsb = settle.major_carry(waves, words)
        time = waves["time"]
        settle_ns = settle.settle_time(time, differential, step, final, lsb) * 1e9
        target = measure.value_at(time, differential, final["sample"])
        t, v = measure.window(time, differential, step["edge"] - WINDOW_BEFORE, step["edge"] + WINDOW_AFTER)
        write_png(args.png, (t - step["edge"]) * 1e9, (v - target) / lsb, settle_ns)
        return {}

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
