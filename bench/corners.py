"""Sign-off corners for the block benches: process, supply, temperature, rfac and cfac."""

CORNERS = {
    "tt": ("TT", 0.700, 25, 1.00, 1.00),
    "ss_hot": ("SS", 0.665, 100, 1.15, 1.10),
    "ss_cold": ("SS", 0.665, 0, 0.85, 1.10),
    "ff_hot": ("FF", 0.735, 100, 0.85, 0.90),
    "ff_cold": ("FF", 0.735, 0, 1.15, 0.90),
}
