import os
import re
import tomllib

import numpy as np
import pytest

from conftest import make_header
from exgp import liberty, pincap, spice
from exgp.pincap import PincapError
from exgp.spice import Circuit, Edge

BUILD = os.environ.get("EXGP_BUILD", "build")
DRIVER = "INVx2_ASAP7_75t_R"
RECEIVER = "NAND3xp33_ASAP7_75t_R"
INDEX_1 = [10, 20, 40]
INDEX_2 = [1, 2, 4]
DELAY_RISE = [[1, 2, 4], [3, 5, 8], [6, 9, 15]]


def made_up_library(tmp_path, edit=lambda text: text):
    tables = {"cell_rise": DELAY_RISE, "rise_transition": np.multiply(DELAY_RISE, 2),
              "cell_fall": np.multiply(DELAY_RISE, 3), "fall_transition": np.multiply(DELAY_RISE, 4)}
    caps = {"capacitance": 0.9, "rise_capacitance": 0.8, "fall_capacitance": 0.9}
    cells = [liberty.CellData(DRIVER, 0.1, {"A": caps}, "Y", "!A", INDEX_1, INDEX_2,
                              [liberty.Timing("A", "negative_unate", "", tables)]),
             liberty.CellData(RECEIVER, 0.1, {pin: caps for pin in "AB"}, "Y", "!(A*B)", INDEX_1, INDEX_2,
                              [liberty.Timing("A", "negative_unate", "", tables)])]
    path = tmp_path / "made_up.lib"
    path.write_text(edit(liberty.write_library("made_up", make_header(), cells)))
    return str(path)


def read(path, header=None, pins=((RECEIVER, "A"),)):
    return pincap.read_library(path, header or make_header(), DRIVER, "A", list(pins))


# rules

def test_tolerance_just_past_its_limit():
    assert pincap.relative(10.5, 10.0) == pytest.approx(0.05)
    assert pincap.within(0.0399, 0.04) and pincap.within(-0.0399, 0.04)
    assert not pincap.within(0.0401, 0.04)
    assert not pincap.within(-0.0401, 0.04)


def test_lookup_off_the_grid_in_the_last_interval(tmp_path):
    written = read(made_up_library(tmp_path))
    # u = (35 - 20) / 20 = 0.75, v = (2.5 - 2) / 2 = 0.25
    # 0.1875 * 5 + 0.5625 * 9 + 0.0625 * 8 + 0.1875 * 15 = 9.3125
    assert pincap.lookup(written, "rise", "delay", 35, 2.5) == pytest.approx(9.3125)
    # first cell, u = 0.5, v = 0.25: 0.375 * 1 + 0.375 * 3 + 0.125 * 2 + 0.125 * 5 = 2.375
    assert pincap.lookup(written, "rise", "delay", 15, 1.25) == pytest.approx(2.375)
    assert pincap.lookup(written, "rise", "transition", 35, 2.5) == pytest.approx(2 * 9.3125)
    assert pincap.lookup(written, "fall", "delay", 35, 2.5) == pytest.approx(3 * 9.3125)
    assert pincap.lookup(written, "fall", "transition", 35, 2.5) == pytest.approx(4 * 9.3125)
    assert written.caps[(RECEIVER, "A")] == {"rise": 0.8, "fall": 0.9}


@pytest.mark.parametrize("rise, fall, count", [(0.2881, 0.3, 5), (0.3, 0.2881, 5), (0.2879, 0.3, 6),
                                               (0.3, 0.2879, 6), (0.36, 0.4, 4), (1.0, 1.1, 4)])
def test_copies_reach_the_first_load(rise, fall, count):
    assert pincap.copies({"rise": rise, "fall": fall}, 1.44, 4) == count


def test_catch_and_margin():
    row = {"delay_difference_up": 0.12, "delay_difference_down": -0.0401}
    assert pincap.caught(row, "delay", 0.04)
    assert pincap.margin(row, "delay", 0.04) == pytest.approx(0.0001)
    row["delay_difference_down"] = -0.0399
    assert not pincap.caught(row, "delay", 0.04)
    assert not pincap.caught({"delay_difference_up": 0.0399, "delay_difference_down": -0.05}, "delay", 0.04)


# missing or garbled inputs

def garble_values(text):
    return text.replace("values ( \\\n            \"1.0000, ", "values ( \\\n            \"1.0000 x, ", 1)


@pytest.mark.parametrize("edit, pins, message", [
    (lambda text: text, [(RECEIVER, "C")], "0 pins named C"),
    (lambda text: text, [("NOR2x1_ASAP7_75t_R", "A")], "cell NOR2x1_ASAP7_75t_R missing"),
    (lambda text: re.sub(r"  cell \(INVx2.*?\n  }\n", "", text, count=1, flags=re.S), [], f"cell {DRIVER} missing"),
    (lambda text: text.replace("rise_capacitance : 0.800000;", "", 1), [(DRIVER, "A")], "rise_capacitance missing"),
    (garble_values, [], "values does not read"),
    (lambda text: text.replace('index_2 ("1, 2, 4");', 'index_2 ("1, 2");', 3), [], "values are (3, 3)"),
    (lambda text: text.replace("cell_fall", "cell_fell", 1), [], "0 cell_fall tables"),
    (lambda text: text[:len(text) // 2], [], "does not parse"),
])
def test_garbled_library_fails(tmp_path, edit, pins, message):
    with pytest.raises(PincapError, match=re.escape(message)):
        read(made_up_library(tmp_path, edit), pins=pins)


def test_missing_library_or_other_thresholds_fail(tmp_path):
    with pytest.raises(PincapError, match="cannot read"):
        read(str(tmp_path / "absent.lib"))
    with pytest.raises(PincapError, match="input_threshold_pct_rise"):
        read(made_up_library(tmp_path), header=make_header(input_threshold_pct_rise="40"))


def test_garbled_settings_fail():
    settings = {"sample": ["INVx2/A"], "flavours": ["R"], "least_copies": 4, "factor": 1.35, "delay_tolerance": 0.05,
                "transition_tolerance": 0.5}
    assert pincap.read_settings({"pincap_check": settings}) == settings
    for key, value in (("delay_tolerance", "5%"), ("sample", ["INVx2.A"]), ("least_copies", 0)):
        with pytest.raises(PincapError, match="pincap_check"):
            pincap.read_settings({"pincap_check": {**settings, key: value}})
    with pytest.raises(PincapError, match="no \\[pincap_check\\] table"):
        pincap.read_settings({})


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "pincap_check.tt.csv"
    line = f"{RECEIVER},A,rise,5" + ",1.0" * (len(pincap.REPORT_FIELDS) - 4)
    path.write_text(",".join(pincap.REPORT_FIELDS) + "\n" + line + "\n")
    with pytest.raises(PincapError, match="sampled edges missing"):
        pincap.read_report(str(path), [(RECEIVER, "A")])
    path.write_text(",".join(pincap.REPORT_FIELDS) + "\n" + line.replace(",5,", ",five,") + "\n")
    with pytest.raises(PincapError, match="garbled"):
        pincap.read_report(str(path), [(RECEIVER, "A")])


def test_garbled_run_record_fails(tmp_path):
    path = tmp_path / "run.tt.json"
    path.write_text('{"written": ["X"], "cells": {"X": {"pins": {"A": {"rise_capacitance": 0.5}}}}}')
    with pytest.raises(PincapError, match="X A rise: record missing"):
        pincap.signoff_rows(str(path), 1.35)
    record = {"rise_capacitance": 0.5, "fall_capacitance": 0.5, "rise_charge_over_swing": 0.6751,
              "fall_charge_over_swing": 0.6749}
    path.write_text('{"written": ["X"], "cells": {"X": {"pins": {"A": %s}}}}' % str(record).replace("'", '"'))
    rows = pincap.signoff_rows(str(path), 1.35)
    assert [row["outside"] for row in rows] == ["yes", "no"]


# deck

def test_deck_drives_every_copy_on_the_real_pin():
    driver = Circuit(DRIVER, "inv.sp", ["VSS", "VDD", "A", "Y"], ["A"], "Y", "model.pm", 25.0, 0.7)
    receiver = Circuit(RECEIVER, "nand.sp", ["VSS", "VDD", "A", "B", "C", "Y"], ["A", "B", "C"], "Y", "model.pm",
                       25.0, 0.7)
    edges = [Edge("k.fall", "A", {}, True, False, 20.0, 2.0, 100.0, 0.5)]
    deck = pincap.check_session(pincap.Job("job", driver, receiver, "B", {"A": 1, "C": 0}, 5, 0.72, make_header(),
                                           edges), "job_0").deck
    assert deck.splitlines()[0] == f"exgp pin capacitance check {RECEIVER} B"
    assert deck.count("xload") == 5 and "xload5 vss vdd side_A Y side_C out5 " + RECEIVER in deck
    assert "cload5 out5 0 0.72f" in deck and "vside_A side_A 0 0.7" in deck and "vside_C side_C 0 0" in deck
    assert f"xdriver vss vdd A Y {DRIVER}" in deck and "meas tran tout when v(y)=0.35 fall=1" in deck
    alone = pincap.check_session(pincap.Job("job", driver, driver, "A", {}, 4, 1.44, make_header(), edges), "j").deck
    assert alone.count('.include "inv.sp"') == 1


# written capacitance

NAND = Circuit(RECEIVER, "cell.sp", ["VSS", "VDD", "A", "B", "C", "Y"], ["A", "B", "C"], "Y", "model.pm", 25.0, 0.7)


def test_capacitance_against_a_hand_calculation():
    edge = Edge("p", "A", {}, True, False, 20.0, 1.44, 100.0, 0.5)
    values, _ = spice._derive("pincap", NAND, make_header(), edge, (-4.2e-16, -1.75e-16, 20e-12, 32e-12, 0.0))
    # 0.175 fC over 0.7 V times half the swing, 0.42 fC over 0.7 V, 12 ps
    assert values == pytest.approx({"capacitance": 0.5, "charge_over_swing": 0.6, "transition": 12.0})


def test_swing_share_at_forty_percent():
    header = make_header(input_threshold_pct_rise="40", input_threshold_pct_fall="40")
    assert spice.swing_share(header, True) == pytest.approx(0.4)
    assert spice.swing_share(header, False) == pytest.approx(0.6)
    rising = Edge("r", "A", {}, True, False, 20.0, 1.44, 100.0, 0.5)
    falling = Edge("f", "A", {}, False, True, 20.0, 1.44, 100.0, 0.5)
    # 0.112 fC over 0.7 V times 0.4, and 0.168 fC over 0.7 V times 0.6
    values, _ = spice._derive("pincap", NAND, header, rising, (-4.2e-16, -1.12e-16, 20e-12, 32e-12, 0.0))
    assert values["capacitance"] == pytest.approx(0.4)
    values, _ = spice._derive("pincap", NAND, header, falling, (4.2e-16, 1.68e-16, 20e-12, 32e-12, 0.7))
    assert values["capacitance"] == pytest.approx(0.4)


# the build

def test_factor_caught_on_the_sample():
    with open("configs/asap7.toml", "rb") as handle:
        settings = pincap.read_settings(tomllib.load(handle))
    rows = pincap.read_report(os.path.join(BUILD, "reports", "pincap_check.tt.csv"), pincap.sample_cells(settings))
    tolerance = settings["delay_tolerance"]
    missed = [" ".join(key) for key, row in rows.items() if not pincap.caught(row, "delay", tolerance)]
    assert not missed, f"a capacitance off by {settings['factor']} is not caught on {', '.join(missed)}"
