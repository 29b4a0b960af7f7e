"""Timing and register defaults of the lane, shared by its decks, benches and measurements."""

UI = 125e-12
WCK_PERIOD = 250e-12
CODES = 64

# Bench timing: every deck launches symbol 0 and WCK phase 0 at these instants.
T_SYMBOL0 = 400e-12
T_WCK0 = 50e-12
T_RESET = 600e-12

# Design defaults of the register file, before training exists
TRIM_ZERO = 64
VREF_CODE_DEFAULT = 19
SCALE_CODE_DEFAULT = 9
LOOP_THRESHOLD = 2
# Stops a few ps off the symbol grid: a stop on it ended some runs with "Timestep too small".
STOP_SKEW = 7.3e-12
