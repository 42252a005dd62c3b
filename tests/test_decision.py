from pathlib import Path

import pytest

from benches.decision import corner_header, locked_corner
from model.conversion import MeasurementError

TYPICAL = """* tt
.param MC_MM_SWITCH=0
.include /pdk/continuous/parameters_fet_tt.spice
.include /pdk/continuous/parameters_res_nom.spice
.include /pdk/continuous/parameters_cap_nom.spice
.include /pdk/continuous/models_fet.spice
.include /pdk/corners/tt.spice
.include /pdk/corners/tt/specialized_cells.spice
.include /pdk/rescap/res_typical__cap_typical.spice
.include /pdk/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=1.8
"""

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 105
res = "low"
cap = "low"
"""


def test_slow_cold_header():
    header = corner_header(TYPICAL, locked_corner(LIMITS, "ss_cold")).splitlines()
    assert "/pdk/continuous/parameters_fet_ss.spice" in header[2]
    assert "/pdk/continuous/parameters_res_high.spice" in header[3]
    assert "/pdk/continuous/parameters_cap_high.spice" in header[4]
    assert header[5].endswith("models_fet.spice")
    assert header[6].endswith("/pdk/corners/ss.spice")
    assert header[7].endswith("/pdk/corners/ss/specialized_cells.spice")
    assert header[8].endswith("/pdk/rescap/res_high__cap_high.spice")
    assert header[9].endswith("/pdk/rescap/res_high__cap_high__lin.spice")
    assert header[11:] == [".temp -40", ".param vdd=1.71"]


def test_fast_hot_header_takes_the_low_passives():
    header = corner_header(TYPICAL, locked_corner(LIMITS, "ff_hot"))
    assert "parameters_fet_ff.spice" in header and "parameters_res_low.spice" in header
    assert "rescap/res_low__cap_low.spice" in header and ".temp 105" in header and ".param vdd=1.89" in header
    assert corner_header(TYPICAL, locked_corner(LIMITS, "tt")) == TYPICAL


def test_locked_file_has_the_corner():
    limits = Path(__file__).resolve().parent.parent / "signoff/adc.limits.toml"
    assert locked_corner(limits.read_text(), "ss_cold") == locked_corner(LIMITS, "ss_cold")


@pytest.mark.parametrize("header", [
    TYPICAL.replace("parameters_fet_tt", "parameters_fet_ss"),
    TYPICAL.replace(".temp 27\n", ""),
    TYPICAL + ".include /pdk/corners/tt.spice\n",
])
def test_garbled_header_fails(header):
    with pytest.raises(MeasurementError):
        corner_header(header, locked_corner(LIMITS, "ss_cold"))


def test_missing_or_garbled_corner_fails():
    with pytest.raises(MeasurementError):
        locked_corner(LIMITS, "ss_hot")
    with pytest.raises(MeasurementError):
        locked_corner(LIMITS.replace('process = "ss"', 'process = "xx"'), "ss_cold")
