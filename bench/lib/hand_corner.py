"""A hand run's corner at either wire load, kept apart from the table generator so its fingerprint stays put."""

import re

from lib import tables
from lib.common import BenchError

WIRE_PARAM = re.compile(r"(?m)^(\.param .*\bwire=)1$")


def corner_at(name, folder, wire=1.0):
    """tables.corner_from_table with the wire-load factor of its header set to `wire`."""
    wire = float(wire)
    if not wire > 0:
        raise BenchError(f"the wire-load factor must be positive, not {wire:g}")
    corner = tables.corner_from_table(name, folder)
    text = corner.header.read_text()
    text, count = WIRE_PARAM.subn(rf"\g<1>{wire:g}", text)
    if count != 1:
        raise BenchError(f"{corner.header} holds {count} wire parameters, expected one")
    corner.header.write_text(text)
    corner.wire = wire
    return corner
