#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

from PIL import Image

SIZE = 400
COLOURS = 64


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shrink the flow's picture of the routed logic for the datasheet")
    parser.add_argument("--work", required=True, help="work folder of flow/run_flow.py")
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)

    source = Path(args.work, "reports", "sky130hd", "dac_logic", "base", "final_all.webp.png")
    if not source.is_file():
        print(f"plot_layout: no picture of the routed logic at {source}", file=sys.stderr)
        return 1
    image = Image.open(source).convert("RGB").resize((SIZE, SIZE), Image.LANCZOS)
    image.quantize(colors=COLOURS).save(args.png, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
