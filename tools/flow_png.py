# ============================================================================
# flow_png.py  small picture of the routed lesca_ctrl
# ============================================================================
"""Reduces the flow's own picture of the routed design (final_all) to a small PNG."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.image as image    # noqa: E402

STRIDE = 3


def main(source, target):
    picture = image.imread(source)
    if picture.ndim != 3 or min(picture.shape[:2]) < 100:
        sys.exit(f"{source} is not a picture of the layout")
    image.imsave(target, picture[::STRIDE, ::STRIDE, :3])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: flow_png.py FINAL_ALL_PNG OUT_PNG")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
