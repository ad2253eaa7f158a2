# ----------------------------------------------------------------------------
# test_table.py  Datasheet table of sign-off figures
# ----------------------------------------------------------------------------

import pytest

from yucca.characterise import SweepError
from yucca.characterise.__main__ import main
from yucca.characterise.table import margin, parse_where, read_limits, rows, worst

LIMITS = """
[[spec]]
name = "tc_ppm"
max  = 60

[[spec]]
name = "mirror_saturation"
min  = 50
"""

VALUES = """row,where,value,unit,netlist
tc_ppm,ss,36.4,ppm/C,schematic
tc_ppm,tt,60.01,ppm/C,schematic
mirror_saturation,sf temp=-40 vdd=3.0,49.9,mV,schematic
mirror_saturation,ff temp=125,360,mV,schematic
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return read_limits([path])


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_margins_of_both_senses(tmp_path, limits):
    table = rows(write(tmp_path, VALUES), limits)
    assert [entry[6] for entry in table] == ["23.6", "-0.01", "-0.1", "310"]
    assert table[2][1:4] == ["sf", "-40", "3.0"]
    assert table[0][1:4] == ["ss", "27", "corner"]


def test_margin_takes_the_nearer_limit():
    both = {"min": 0.48, "max": 0.72}
    assert margin(both, 0.70) == pytest.approx(0.02)
    assert margin(both, 0.50) == pytest.approx(0.02)
    assert margin(both, 0.47) == pytest.approx(-0.01)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ntc_ppm,tt,1\n",
    VALUES.replace("36.4", "fast"),
    VALUES.replace("36.4", "nan"),
    VALUES.replace("tc_ppm,ss", "psrr,ss"),
    VALUES.replace("temp=125", "hot=125"),
], ids=["empty", "columns", "text figure", "nan", "unknown row", "unknown condition"])
def test_bad_values_fail(tmp_path, limits, text):
    with pytest.raises(SweepError):
        rows(write(tmp_path, text), limits)


def test_missing_files_fail(tmp_path, limits):
    with pytest.raises(SweepError):
        rows(tmp_path / "none.csv", limits)
    with pytest.raises(SweepError):
        read_limits([tmp_path / "none.toml"])
    assert main(["table", str(tmp_path / "none.csv"), str(tmp_path / "none.toml")]) == 2


def test_row_without_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\n')
    with pytest.raises(SweepError):
        read_limits([path])


def test_where_reads_corner_and_conditions():
    assert parse_where("fs") == ("fs", "27", "corner")
    assert parse_where("tt temp=27 vdd=3.3") == ("tt", "27", "3.3")
    assert parse_where("ss sample 12") == ("ss", "27", "corner")
    assert parse_where("fs temp=125 vos=0.01", ("vos", "temp")) == ("fs vos=0.01", "125", "corner")
    assert parse_where("tt vos=-0.01 temp=-40", ("vos",)) == ("tt vos=-0.01", "-40", "corner")


@pytest.mark.parametrize("where", ["tt vos", "tt vos=", "tt =0.01", "tt Vos=0.01", "tt temp=", "tt hot=125"])
def test_garbled_conditions_fail(where):
    with pytest.raises(SweepError):
        parse_where(where, ("vos",))


@pytest.mark.parametrize("where", ["tt sample", "tt sample 0", "tt sample x", "tt sample -1"])
def test_garbled_sample_numbers_fail(where):
    with pytest.raises(SweepError):
        parse_where(where)


SAMPLES = """row,where,value,unit,netlist
mc_conducting,tt sample 1,{first},,schematic
mc_conducting,tt sample 2,{second},,schematic
"""


@pytest.mark.parametrize("first, second", [(1, 0), (0, 1)])
def test_worst_sample_in_both_orders(tmp_path, first, second):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "mc_conducting"\nmin = 1\n')
    table = worst(rows(write(tmp_path, SAMPLES.format(first=first, second=second)), read_limits([path])))
    assert [(entry[1], entry[4], entry[6]) for entry in table] == [("tt", "0", "-1")]


MISMATCH = """row,where,value,unit,netlist
mc_sigma_27c,"fs, sigma/mean of 40 samples",{value},,schematic
"""


def test_mismatch_rows_keep_their_statistic(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "mc_sigma_27c"\nmax = 0.01\n')
    limits = read_limits([path])
    inside = rows(write(tmp_path, MISMATCH.format(value=0.0099)), limits)
    assert inside[0][1:4] == ["fs", "-", "corner"]
    assert inside[0][7] == "sigma/mean of 40 samples"
    assert inside[0][6] == "0.0001"
    past = rows(write(tmp_path, MISMATCH.format(value=0.0101)), limits)
    assert past[0][6] == "-0.0001"


@pytest.mark.parametrize("where", ["fs, sigma of samples", "fs, sigma/mean of 0 samples",
                                   "fs,", "fs, median of 40 samples"])
def test_garbled_statistics_fail(tmp_path, where):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "mc_sigma_27c"\nmax = 0.01\n')
    text = MISMATCH.format(value=0.005).replace("fs, sigma/mean of 40 samples", where)
    with pytest.raises(SweepError):
        rows(write(tmp_path, text), read_limits([path]))


REPEATED = """row,where,value,unit,netlist
tc_ppm,ss,{first},ppm/C,schematic
mirror_saturation,sf temp=-40,{low},mV,schematic
tc_ppm,ss,{second},ppm/C,schematic
mirror_saturation,sf temp=-40,{high},mV,schematic
tc_ppm,tt,20,ppm/C,schematic
"""


@pytest.mark.parametrize("first, second", [(30, 45), (45, 30)])
@pytest.mark.parametrize("low, high", [(60, 400), (400, 60)])
def test_worst_keeps_least_margin_of_each_condition(tmp_path, limits, first, second, low, high):
    text = REPEATED.format(first=first, second=second, low=low, high=high)
    table = worst(rows(write(tmp_path, text), limits))
    assert [(entry[0], entry[1], entry[4]) for entry in table] == [
        ("tc_ppm", "ss", "45"), ("mirror_saturation", "sf", "60"), ("tc_ppm", "tt", "20")]


def test_worst_from_the_command_line(tmp_path, capsys):
    limits_path = tmp_path / "limits.toml"
    limits_path.write_text(LIMITS)
    values = write(tmp_path, REPEATED.format(first=30, second=45, low=60, high=400))
    assert main(["table", str(values), str(limits_path), "--worst"]) == 0
    assert capsys.readouterr().out.count("* - tc_ppm") == 2
    assert main(["table", str(values), str(limits_path)]) == 0
    assert capsys.readouterr().out.count("* - tc_ppm") == 3
