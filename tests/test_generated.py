"""The committed interpolator and demux netlists are their generators' output."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("block", ["pi", "demux"])
def test_block_matches_its_generator(tmp_path, block):
    written = tmp_path / f"{block}.sp"
    subprocess.run([sys.executable, str(ROOT / "analog" / f"generate_{block}.py"), str(written)], check=True,
                   capture_output=True)
    assert written.read_text() == (ROOT / "analog" / f"{block}.sp").read_text()
