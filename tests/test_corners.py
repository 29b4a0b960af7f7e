"""The block benches find the kit under PDK_ROOT and stop without it."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from lib import corners  # noqa: E402


def test_kit_file_is_found_under_pdk_root(tmp_path, monkeypatch):
    osdi = tmp_path / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert corners.kit_file("models", "osdi", "bsimcmg.osdi") == osdi
    assert f"osdi {osdi}" in corners.spiceinit().splitlines()


def test_missing_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        corners.kit_file("models", "osdi", "bsimcmg.osdi")


def test_missing_kit_file_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="no kit file"):
        corners.kit_file("models", "ngspice", "7nm_TT.pm")
