import re

import pytest

from exgp import cli, kit_median
from exgp.kit_median import MedianError

from conftest import CASES

SMALL = CASES / "kit_median" / "reference_small.csv"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def reference_file(tmp_path, lines):
    path = tmp_path / "reference.ff.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_median_by_hand():
    # errors 10, 10, 5, 2.5 and 30 percent: the median is 10
    reference = kit_median.read_reference(SMALL)
    assert kit_median.median_error(reference) == (pytest.approx(10.0), 5)


def test_median_of_an_even_count_is_the_mean_of_the_middle_two():
    reference = kit_median.read_reference(SMALL)
    del reference[kit_median.Position("sky130_fd_sc_hd__nor2_1", "B-Y@!A", (1, 2))]
    assert kit_median.median_error(reference) == (pytest.approx(7.5), 4)


@pytest.mark.parametrize("line, message", [
    ("sky130_fd_sc_hd__nor2_1,A-Y,combinational,cell_rise,0 0,x,100", "is not a number"),
    ("sky130_fd_sc_hd__nor2_1,A-Y,combinational,cell_rise,0 0,100,0", "the kit's value is zero"),
    ("sky130_fd_sc_hd__nor2_1,A-Y,combinational,rise_power,0 0,1,1", "is not a delay or transition table"),
    ("sky130_fd_sc_hd__nor2_1,A-Y,combinational,cell_rise,0,1,1", "is not two grid positions"),
    ("sky130_fd_sc_hd__nor2_1,A-Y,combinational,cell_rise,0 0,1", "garbled"),
    ("sky130_fd_sc_hd__nor2_1,A-Y,combinational,cell_rise,0 0,1,nan", "is not finite"),
])
def test_garbled_entry_fails(tmp_path, line, message):
    with pytest.raises(MedianError, match=message):
        kit_median.read_reference(reference_file(tmp_path, [line]))


def test_entry_given_twice_fails(tmp_path):
    line = "sky130_fd_sc_hd__nor2_1,A-Y,combinational,cell_rise,0 0,1,1"
    with pytest.raises(MedianError, match="given twice"):
        kit_median.read_reference(reference_file(tmp_path, [line, line]))


def test_missing_empty_and_foreign_files_fail(tmp_path):
    with pytest.raises(MedianError, match="cannot read"):
        kit_median.read_reference(tmp_path / "absent.csv")
    with pytest.raises(MedianError, match="no entries"):
        kit_median.read_reference(reference_file(tmp_path, []))
    other = tmp_path / "other.csv"
    other.write_text("cell,arc,table\n")
    with pytest.raises(MedianError, match="not signoff's reference comparison"):
        kit_median.read_reference(other)


def without_comparison():
    text = (CASES.parent.parent / "configs" / "sky130hd.toml").read_text()
    return re.sub(r"^\[kit_comparison\]\n(?:(?!\[).*\n)*", "", text, flags=re.M)


def configuration(tmp_path, bound):
    text = without_comparison() + f'\n[kit_comparison]\nunlike_kit = {{ff = "a measured reason"}}\nbound_pct = {bound}\n'
    path = tmp_path / "sky130hd.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("bound, code", [(10.0, 0), (9.99, 1)])
def test_bound_just_past_the_median(tmp_path, capsys, bound, code, monkeypatch):
    monkeypatch.chdir(CASES.parent.parent)
    config = configuration(tmp_path, bound)
    assert cli.main(["kit-median", "--kit", "sky130hd", "--corner", "ff", "--config", str(config),
                     "--reference", str(SMALL)]) == code
    assert ("within" if code == 0 else "over") in capsys.readouterr().out


def test_corner_not_unlike_the_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(CASES.parent.parent)
    config = configuration(tmp_path, 20)
    assert cli.main(["kit-median", "--kit", "sky130hd", "--corner", "ss", "--config", str(config),
                     "--reference", str(SMALL)]) == 1
    assert "does not name ss" in capsys.readouterr().err


def test_configuration_refuses_an_unknown_corner_and_an_empty_reason(tmp_path):
    from exgp.config import ConfigError, load
    base = without_comparison()
    for table in ('unlike_kit = {xx = "reason"}\nbound_pct = 20', 'unlike_kit = {ff = " "}\nbound_pct = 20',
                  'unlike_kit = {ff = "reason"}\nbound_pct = 0', 'unlike_kit = {ff = "reason"}'):
        path = tmp_path / "bad.toml"
        path.write_text(base + "[kit_comparison]\n" + table + "\n")
        with pytest.raises(ConfigError, match=r"\[kit_comparison\]"):
            load(str(path))
