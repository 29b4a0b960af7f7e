"""The dispatcher's answers to an unknown bench and to a bench run outside signoff."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402


def test_unknown_bench_is_refused(capsys):
    assert measure.main(["lanes"]) == 2
    assert "one of: ctle, demux, flow, lane, model, offset, pi, rtl" in capsys.readouterr().err


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in list(measure.os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert measure.main(["lane"]) == 1
    assert "missing corner setting" in capsys.readouterr().err


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["rtl"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
