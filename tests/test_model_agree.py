import shutil
from pathlib import Path

import pytest

from meas.wave import MeasurementError
from model import agree


def test_missing_transistor_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((MeasurementError, OSError)):
        agree.measure(["--accel", "16"])


def test_block_runs_without_header_fail(tmp_path, monkeypatch):
    for name in Path("tests/cases/conv").iterdir():
        shutil.copy(name, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        agree.measure(["--accel", "16"])
