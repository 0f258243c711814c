import pytest

from onelna import runs
from onelna.runs import RunError, Value
from support import CASES

HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text, expected", [
    ("tt", ("tt", None, {})),
    ("tt sample 11", ("tt", 11, {})),
    ("tt lgnd=1p lsup=0.1n", ("tt", None, {"lgnd": "1p", "lsup": "0.1n"})),
    ("ss_hot lsup=2n", ("ss_hot", None, {"lsup": "2n"})),
    ("tt lsup=0.1n sample 2", ("tt", 2, {"lsup": "0.1n"})),
    (" ff_cold vdd=1.89 temp=-40 ", ("ff_cold", None, {"vdd": "1.89", "temp": "-40"})),
])
def test_where(text, expected):
    assert runs.parse_where(text) == expected


@pytest.mark.parametrize("text", [
    "", "tt corner 3", "tt lsup=", "tt lsup", "tt =1p", "lsup=1p", "tt sample 1 lsup=1p", "tt  lsup=1p",
    "tt lsup=1p=2", "tt sample", "tt, lsup=1p",
])
def test_unreadable_where_fails(text):
    with pytest.raises(RunError, match="cannot read the corner"):
        runs.parse_where(text)


def test_repeated_parameter_fails():
    with pytest.raises(RunError, match="sets lsup twice"):
        runs.parse_where("tt lsup=1p lsup=2n")


def test_values_carry_their_leads():
    values = runs.read_values(CASES / "supplyground_run" / "spec" / "values.csv")
    assert values[0] == Value("s21", "tt", None, 14.0, "dB", "schematic", {"lgnd": "1p", "lsup": "1p"})
    assert len(values) == 81 and all(value.sample is None for value in values)
    # the old forms read as before
    old = runs.read_values(CASES / "datasheet_values.csv")
    assert old[0] == Value("s21", "tt", None, 14.25, "dB", "configured")
    assert [value.sample for value in old if value.row == "power_mismatch"] == [1, 2, 3]
    assert all(value.conditions == {} for value in old)


def test_same_row_at_other_leads_is_no_repeat(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "s21,tt,14,dB,schematic\ns21,tt lsup=1p,15,dB,schematic\n"
                    "s21,tt lsup=2n,13,dB,schematic\ns21,tt lsup=2n sample 1,13.5,dB,schematic\n")
    assert [(value.value, value.conditions, value.sample) for value in runs.read_values(path)] == [
        (14.0, {}, None), (15.0, {"lsup": "1p"}, None), (13.0, {"lsup": "2n"}, None), (13.5, {"lsup": "2n"}, 1)]
    path.write_text(HEADER + "s21,tt lgnd=1p lsup=2n,14,dB,schematic\ns21,tt lgnd=1p lsup=2n,15,dB,schematic\n")
    with pytest.raises(RunError, match="line 3: s21 at tt lgnd=1p lsup=2n appears twice"):
        runs.read_values(path)


def test_unreadable_lead_in_values_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "s21,tt lsup=,14,dB,schematic\n")
    with pytest.raises(RunError, match="line 2: cannot read 's21,tt lsup=,14,dB,schematic'"):
        runs.read_values(path)
