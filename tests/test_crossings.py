# ==============================================================================
# tests/test_crossings.py    Scratch configuration of the crossings run
# ==============================================================================

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from kaitune import crossings

ROOT = Path(__file__).resolve().parent.parent


def test_written_configuration(tmp_path):
    path = crossings.write(tmp_path / "crossings")
    config = tomllib.loads(path.read_text())
    names = [corner["name"] for corner in config["corner"]]
    assert names[0] == "tt" and len(names) == 11 and len(set(names)) == 11
    # every transistor corner meets the opposite passives at both ends of temperature and supply
    for process, passive in (("ss", "bcs"), ("ff", "wcs")):
        cases = {(corner["vdd"], corner["temp"]) for corner in config["corner"]
                 if corner["process"] == process and corner.get("res") == passive}
        assert cases == {(1.08, -40), (1.32, -40), (1.08, 125), (1.32, 125)}
    assert {bench["name"] for bench in config["bench"]} == set(crossings.BENCHES)
    rows = {row["name"] for row in config["spec"]}
    assert {"tuning_cover", "cp_mismatch", "cp_charge_mismatch", "lpf_precharge"} <= rows
    assert "cp_mismatch_mc" not in rows and "vco_high_band_cold" not in rows
    assert all(cell["parasitics"] == "rc" for cell in config["cell"] if cell.get("layout") != "")


def test_signoff_reads_it(tmp_path):
    path = crossings.write(tmp_path / "crossings")
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_missing_bench_fails(tmp_path):
    config = (ROOT / "signoff" / "pll.toml").read_text().replace('name    = "cp_charge"', 'name    = "cp_charge_gone"')
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pll.toml").write_text(config)
    shutil.copy(ROOT / "signoff" / "pll.limits.toml", tmp_path / "signoff")
    with pytest.raises(ValueError, match="no bench cp_charge"):
        crossings.write(tmp_path / "out", tmp_path / "signoff" / "pll.toml")


def test_refuses_to_write_under_signoff():
    assert crossings.main([str(ROOT / "signoff" / "crossings")]) == 2
    assert not (ROOT / "signoff" / "crossings").exists()


def test_configuration_without_one_limits_file_fails(tmp_path):
    config = (ROOT / "signoff" / "pll.toml").read_text().replace('"signoff/pll.limits.toml", ', "")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pll.toml").write_text(config)
    with pytest.raises(ValueError, match="0 limits files"):
        crossings.write(tmp_path / "out", tmp_path / "signoff" / "pll.toml")
