"""Stimulus for the Pomtra lane benches: PRBS7 data, the PAM3 bit map and SPICE source text."""

UI = 125e-12
DRIVER_EDGE = 25e-12
DRIVER_OHMS = 40
LEVEL_STEP = 0.35

WCK_PERIOD = 250e-12
WCK_EDGE = 20e-12
WCK_OHMS = 100
WCK_PHASES = (0, 90, 180, 270)

IREF_AMPS = 50e-6

SYMBOL_PAIRS = {
    (0, 0, 0): (-1, -1),
    (0, 0, 1): (-1, 0),
    (0, 1, 0): (-1, 1),
    (0, 1, 1): (0, -1),
    (1, 0, 0): (0, 1),
    (1, 0, 1): (1, -1),
    (1, 1, 0): (1, 0),
    (1, 1, 1): (1, 1),
}
BIT_GROUPS = {pair: bits for bits, pair in SYMBOL_PAIRS.items()}


def prbs7(count, state=0x7F):
    """Return `count` bits of x^7 + x^6 + 1, that is b[n] = b[n-6] ^ b[n-7].

    `state` holds the seven bits before the first one returned, b[n-7] in bit 6 down to
    b[n-1] in bit 0. The seed itself is not returned, so the all-ones seed starts
    0, 0, 0, 0, 0, 0, 1.
    """
    if not 0 < state < 0x80:
        raise ValueError("state must be a nonzero 7-bit value")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def bits_to_symbols(bits):
    """Map every three bits, first in time as the MSB, to two PAM3 symbols."""
    bits = list(bits)
    if len(bits) % 3:
        raise ValueError(f"{len(bits)} bits is not a whole number of 3-bit groups")
    symbols = []
    for index in range(0, len(bits), 3):
        group = tuple(bits[index:index + 3])
        if any(bit not in (0, 1) for bit in group):
            raise ValueError(f"bits must be 0 or 1, got {group}")
        symbols.extend(SYMBOL_PAIRS[group])
    return symbols


def symbols_to_bits(symbols):
    """Inverse of bits_to_symbols. The pair (0, 0) is never sent and raises ValueError."""
    symbols = list(symbols)
    if len(symbols) % 2:
        raise ValueError(f"{len(symbols)} symbols is not a whole number of pairs")
    bits = []
    for index in range(0, len(symbols), 2):
        pair = tuple(symbols[index:index + 2])
        if pair not in BIT_GROUPS:
            raise ValueError(f"symbol pair {pair} carries no bits")
        bits.extend(BIT_GROUPS[pair])
    return bits


def driver_points(symbols, t0=0.0, edge=DRIVER_EDGE, ui=UI):
    """PWL corners (time, symbol) of the driver level.

    Symbol k starts changing at t0 + k*ui and settles `edge` later. The first symbol is
    held from time 0, and the last one after its edge.
    """
    symbols = list(symbols)
    if not symbols:
        raise ValueError("no symbols to drive")
    if any(symbol not in (-1, 0, 1) for symbol in symbols):
        raise ValueError("PAM3 symbols must be -1, 0 or +1")
    if not 0 < edge < ui:
        raise ValueError("the edge must be shorter than a symbol")
    if t0 < 0:
        raise ValueError("t0 must not be negative")

    points = [(0.0, symbols[0])]
    for k in range(1, len(symbols)):
        if symbols[k] != symbols[k - 1]:
            start = t0 + k * ui
            points.append((start, symbols[k - 1]))
            points.append((start + edge, symbols[k]))
    return points


def _pwl(points):
    corners = [f"{time * 1e12:.4f}p {value:g}" for time, value in points]
    lines = []
    for index in range(0, len(corners), 6):
        lines.append("+ " + " ".join(corners[index:index + 6]))
    return "pwl(\n" + "\n".join(lines) + "\n+ )"


def driver_spice(symbols, t0=0.0, near="near", name="drv"):
    """Pseudo-open-drain DRAM driver: a 40 ohm Thevenin source onto `near`.

    The open-circuit level is vddq for +1, vddq - 350 mV for 0 and vddq - 700 mV for -1,
    so the deck must define the parameter vddq.
    """
    level = f"{name}_level"
    source = f"{name}_open"
    return "\n".join([
        f"v{name}_level {level} 0 {_pwl(driver_points(symbols, t0))}",
        f"b{name} {source} 0 v = {{vddq}} - {LEVEL_STEP:g} * (1 - v({level}))",
        f"r{name} {source} {near} {DRIVER_OHMS}",
        "",
    ])


def pulse_spice(position, count, t0=0.0, near="near", name="drv"):
    """Driver text for one +1 symbol at `position` among `count` mid-level (0) symbols."""
    if not 0 <= position < count:
        raise ValueError("the pulse must fall inside the pattern")
    symbols = [0] * count
    symbols[position] = 1
    return driver_spice(symbols, t0, near, name)


def wck_spice(offset=0.0, prefix="wck"):
    """Four WCK phases, 0 to vdd, 4 GHz, each behind 100 ohm.

    Phase p starts rising at offset + p/360 * 250 ps, taken modulo one period. Every clock
    starts low, so a phase that would already be high at time 0 waits for its first edge.
    """
    lines = []
    high = WCK_PERIOD / 2 - WCK_EDGE
    for phase in WCK_PHASES:
        delay = (offset + phase / 360 * WCK_PERIOD) % WCK_PERIOD
        node = f"{prefix}{phase}"
        lines.append(f"v{node} {node}_source 0 pulse(0 {{vdd}} {delay * 1e12:.4f}p "
                     f"{WCK_EDGE * 1e12:g}p {WCK_EDGE * 1e12:g}p {high * 1e12:g}p {WCK_PERIOD * 1e12:g}p)")
        lines.append(f"r{node} {node}_source {node} {WCK_OHMS}")
    return "\n".join(lines) + "\n"


def iref_spice(node, name="iref"):
    """50 uA into `node` (SPICE current flows from the first node through the source)."""
    return f"i{name} 0 {node} dc {IREF_AMPS * 1e6:g}u\n"
