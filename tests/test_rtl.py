import pytest

from measure.rtl import cal_sar_sources
from measure.runlog import MeasureError


def test_kit_models_as_libraries(monkeypatch, tmp_path):
    kit = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    kit.mkdir(parents=True)
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        (kit / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    sources = cal_sar_sources()
    assert sources[-4:] == ["-l", str(kit / "primitives.v"), "-l", str(kit / "sky130_fd_sc_hd.v")]
    assert sources[0] == "-DFUNCTIONAL" and sources[2].endswith("rtl/cal_sar.sv")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        cal_sar_sources()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        cal_sar_sources()
