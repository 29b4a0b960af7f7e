"""Sign-off corners for the block benches: process, supply, temperature, rfac and cfac."""

import os
from pathlib import Path

CORNERS = {
    "tt": ("TT", 0.700, 25, 1.00, 1.00),
    "ss_hot": ("SS", 0.665, 100, 1.15, 1.10),
    "ss_cold": ("SS", 0.665, 0, 0.85, 1.10),
    "ff_hot": ("FF", 0.735, 100, 0.85, 0.90),
    "ff_cold": ("FF", 0.735, 0, 1.15, 0.90),
}

# Crossings of the specified ranges that the sign-off corners leave out. The block benches
# take them by name outside CI, and the sign-off configuration never lists them.
CROSSINGS = {
    "x_ss_cold_rhi": ("SS", 0.665, 0, 1.15, 0.90),
    "x_ff_hot_low": ("FF", 0.665, 100, 0.85, 0.90),
    "x_ss_hot_fastrc": ("SS", 0.665, 100, 0.85, 0.90),
    "x_ff_cold_slowrc": ("FF", 0.735, 0, 1.15, 1.10),
}

POINTS = {**CORNERS, **CROSSINGS}


def kit_file(*parts):
    """A file of the ASAP7 kit under PDK_ROOT, for example kit_file("models", "osdi", "bsimcmg.osdi")."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set, so the kit's device models cannot be found")
    path = Path(root, "asap7", *parts)
    if not path.is_file():
        raise SystemExit(f"no kit file {path}")
    return path


def spiceinit():
    """The ngspice start-up file of the block benches: one thread and the kit's BSIM-CMG model."""
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {kit_file('models', 'osdi', 'bsimcmg.osdi')}\n"
