import csv
import statistics

import pytest

from conftest import CASES
from exgp import histograms
from exgp.histograms import HistogramError

PNG = b"\x89PNG\r\n\x1a\n"


def summary(path):
    with open(path, newline="") as handle:
        return {(line["flavour"], line["edge"]): line for line in csv.DictReader(handle)}


def expected_summary(groups):
    magnitudes = {key: [abs(value) for value in values] for key, values in groups.items()}
    return {key: (len(values), max(values), statistics.median(values)) for key, values in magnitudes.items()}


def output_names(stem, groups):
    names = {f"{stem}.summary.csv"}
    for flavour, edge in groups:
        names |= {f"{stem}.{flavour}.{edge}.csv", f"{stem}.{flavour}.{edge}.png"}
    return names


def check_outputs(folder, stem, groups, others=frozenset()):
    assert {path.name for path in folder.iterdir()} == output_names(stem, groups) | others
    for (flavour, edge), values in groups.items():
        assert (folder / f"{stem}.{flavour}.{edge}.png").read_bytes().startswith(PNG)
        with open(folder / f"{stem}.{flavour}.{edge}.csv", newline="") as handle:
            bins = list(csv.DictReader(handle))
        assert sum(int(line["count"]) for line in bins) == len(values)
        # signed errors; a single value gets a bin 1 wide around it
        low, high = (min(values), max(values)) if len(values) > 1 else (values[0] - 0.5, values[0] + 0.5)
        assert float(bins[0]["low"]) == pytest.approx(low, abs=1e-4)
        assert float(bins[-1]["high"]) == pytest.approx(high, abs=1e-4)
    lines = summary(folder / f"{stem}.summary.csv")
    assert set(lines) == set(groups)
    for key, (count, worst, median) in expected_summary(groups).items():
        assert int(lines[key]["values"]) == count
        assert float(lines[key]["worst"]) == pytest.approx(worst, abs=1e-4)
        assert float(lines[key]["median"]) == pytest.approx(median, abs=1e-4)


# kit comparison

# own against kit in percent of the kit's value, by hand from reference_small.csv
REFERENCE = {
    ("R", "rise"): [5.0, -8.0, 2.0],
    ("R", "fall"): [-10.0, 2.5],
    ("SL", "fall"): [-10.0],
    ("L", "rise"): [3.0],
}


# the same as a share of max(5% of the kit's value, 2 ps); every kit value here is at most 40 ps, so the bound is 2 ps
REFERENCE_SHARE = {
    ("R", "rise"): [0.5 / 2, -1.6 / 2, 0.6 / 2],
    ("R", "fall"): [-1 / 2, 0.5 / 2],
    ("SL", "fall"): [-0.3 / 2],
    ("L", "rise"): [1.2 / 2],
}


def test_reference_set(tmp_path, capsys):
    folder = tmp_path / "reports"
    histograms.reference_set(CASES / "reference_small.csv", folder, "tt")
    check_outputs(folder, "reference.tt", REFERENCE, output_names("reference.tt.share", REFERENCE_SHARE))
    check_outputs(folder, "reference.tt.share", REFERENCE_SHARE, output_names("reference.tt", REFERENCE))
    # worst 8 and median 5 for R rise, worst 10 and median 6.25 for R fall
    lines = summary(folder / "reference.tt.summary.csv")
    assert (lines[("R", "rise")]["worst"], lines[("R", "rise")]["median"]) == ("8.0000", "5.0000")
    assert (lines[("R", "fall")]["worst"], lines[("R", "fall")]["median"]) == ("10.0000", "6.2500")
    shares = summary(folder / "reference.tt.share.summary.csv")
    assert (shares[("R", "rise")]["worst"], shares[("R", "rise")]["median"]) == ("0.8000", "0.3000")
    assert shares[("R", "rise")]["unit"] == "share of bound"
    printed = capsys.readouterr().out
    assert "kit comparison R rise: 3 values, worst 8.00% or 0.800 of the bound, median 5.00% or 0.300 of the bound" \
        in printed
    assert "kit comparison R both edges: 5 values, median 5.00% or 0.300 of the bound" in printed


def test_reference_share_takes_five_percent_above_forty_ps(tmp_path, capsys):
    # a kit value of 0.025 ps reads as 15693.81% but is 1.96 of the 2 ps floor; at 100 ps the bound is 5 ps
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "INVx2_ASAP7_75t_SL,A->Y,combinational,cell_fall,0:0,3.9484525,0.025\n"
                    "INVx2_ASAP7_75t_SL,A->Y,combinational,cell_fall,6:6,103,100\n"
                    "INVx2_ASAP7_75t_SL,A->Y,combinational,cell_fall,5:5,40.8,40\n")
    histograms.reference_set(path, tmp_path / "reports", "tt")
    assert "worst 15693.81% or 1.962 of the bound" in capsys.readouterr().out
    with open(tmp_path / "reports" / "reference.tt.share.SL.fall.csv", newline="") as handle:
        bins = list(csv.DictReader(handle))
    assert (float(bins[0]["low"]), float(bins[-1]["high"])) == pytest.approx((0.4, 1.96173), abs=1e-4)


@pytest.mark.parametrize("old, new", [
    (",18.4,", ",1B.4,"),
    (",rise_transition,", ",rise_power,"),
    (",41.2,40\n", ",41.2,0\n"),
], ids=["garbled number", "unknown table", "kit value zero"])
def test_bad_reference_file_fails(tmp_path, old, new):
    text = (CASES / "reference_small.csv").read_text()
    assert text.count(old) == 1
    path = tmp_path / "reference.tt.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(HistogramError):
        histograms.reference_set(path, tmp_path / "reports", "tt")


def test_missing_reference_file_fails(tmp_path):
    with pytest.raises(HistogramError):
        histograms.reference_set(tmp_path / "reference.tt.csv", tmp_path / "reports", "tt")


# holdout

# (table - ngspice) / max(5% of ngspice, 2 ps), by hand from holdout_small.csv
HOLDOUT = {
    ("R", "rise"): [6 / 10, -1.5 / 2, 3 / 2],
    ("R", "fall"): [-4 / 5, 0.5 / 2],
    ("L", "rise"): [3 / 15],
}


def test_holdout_set(tmp_path):
    histograms.holdout_set(CASES / "holdout_small.csv", tmp_path, "tt")
    check_outputs(tmp_path, "holdout.tt", HOLDOUT)
    # worst 1.5 and median 0.75 for R rise, worst 0.8 and median 0.525 for R fall
    lines = summary(tmp_path / "holdout.tt.summary.csv")
    assert (lines[("R", "rise")]["worst"], lines[("R", "rise")]["median"]) == ("1.5000", "0.7500")
    assert (lines[("R", "fall")]["worst"], lines[("R", "fall")]["median"]) == ("0.8000", "0.5250")
