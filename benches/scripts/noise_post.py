#!/usr/bin/env python3
"""Integrated output noise without the range switches"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import noise, rawfile  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="integrated output noise less one cell instance's devices")
    parser.add_argument("--raw", required=True, help="raw file of the noise summary, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--instance", required=True, help="instance path whose devices are left out, e.g. xdut.xl.xc")
    args = parser.parse_args()

    # read the one-point summary plot
    path = rawfile.locate(args.raw)
    plot = rawfile.plot_with(rawfile.read(path), [noise.TOTAL])
    if plot.is_complex or plot.points != 1:
        raise rawfile.RawFileError(f"{path}: plot '{plot.name}' is no integrated noise summary")
    print(f"read {path}: {plot.name}, {len(plot.vectors)} vectors", flush=True)

    # leave out the instance, then print
    split = noise.without_instance({name: values[0] for name, values in plot.vectors.items()}, args.instance)
    print(f"note: {split.devices} devices under {args.instance} as simulated {split.left_out_v2 * 1e12:.6g} uV^2, "
          "left out")
    print(f"vn_uvrms = {split.rest_v2 ** 0.5 * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, noise.NoiseError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
