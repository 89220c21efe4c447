import json
import os
import re
import tomllib

import numpy as np
import pytest

from conftest import make_header
from exgp import cli, liberty, pincap, records, spice, startup
from exgp.kit import Kit, flavour_of
from exgp.pincap import PincapError
from exgp.spice import Circuit, Edge

# the supply pins of the ASAP7 cells and their nodes in a deck
ASAP7_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

SUPPLIES = {"power": "VDD", "ground": "VSS", "bodies": {}}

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
                              [liberty.Timing("A", "negative_unate", "", tables)], SUPPLIES),
             liberty.CellData(RECEIVER, 0.1, {pin: caps for pin in "AB"}, "Y", "!(A*B)", INDEX_1, INDEX_2,
                              [liberty.Timing("A", "negative_unate", "", tables)], SUPPLIES)]
    path = tmp_path / "made_up.lib"
    path.write_text(edit(liberty.write_library("made_up", make_header(), cells)))
    return str(path)


def read(path, header=None, cells=(RECEIVER,)):
    return pincap.read_library(path, header or make_header(), DRIVER, list(cells))


# rules

def made_up_row(delay=(10.0, 10.0, 10.0, 10.0), transition=(20.0, 20.0, 20.0, 20.0), cell=RECEIVER, pin="A",
                edge="rise"):
    """ngspice, table, table at C times the factor and at C over it"""
    row = {"cell": cell, "pin": pin, "edge": edge, "copies": 4, "capacitance_ff": 0.4, "load_ff": 1.6,
           "slew_ps": 20.0}
    for quantity, values in (("delay", delay), ("transition", transition)):
        row[f"ngspice_{quantity}_ps"] = values[0]
        for shift, value in zip(("", "_up", "_down"), values[1:]):
            row[f"table_{quantity}{shift}_ps"] = value
    return row


@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("ngspice, inside, past", [
    (100.0, 104.99, 105.01), (100.0, 95.01, 94.99),
    (10.0, 11.99, 12.01), (10.0, 8.01, 7.99),
])
def test_bound_just_past_its_limit(quantity, ngspice, inside, past):
    values = {"delay": (10.0, 10.0, 10.0, 10.0), "transition": (20.0, 20.0, 20.0, 20.0)}
    values[quantity] = (ngspice, inside, inside, inside)
    assert pincap.share(made_up_row(**values), quantity) <= 1
    assert pincap.miss_text([made_up_row(**values)]) == ""
    values[quantity] = (ngspice, past, inside, inside)
    assert pincap.share(made_up_row(**values), quantity) > 1
    assert pincap.miss_text([made_up_row(**values)]).startswith(f"rise {quantity} ")


def test_miss_text_against_a_hand_calculation():
    # 18.37 - 27.92 = -9.55 ps, -34.2% of 27.92 ps, bound 2 ps; 105.5 - 100 = +5.5 ps, bound 5 ps
    rise = made_up_row(transition=(27.92, 18.37, 20.0, 16.0))
    fall = made_up_row(delay=(100.0, 105.5, 120.0, 90.0), edge="fall")
    assert pincap.miss_text([fall, rise]) == ("rise transition -9.55 ps (-34.2%) against 2.00 ps allowed, "
                                              "fall delay +5.50 ps (+5.5%) against 5.00 ps allowed")


@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_factor_caught_only_outside_the_bound_both_ways(quantity):
    def row(up, down):
        values = {"delay": (10.0, 10.0, 10.0, 10.0), "transition": (20.0, 20.0, 20.0, 20.0)}
        values[quantity] = (10.0, 10.0, up, down)
        return made_up_row(**values)

    assert pincap.caught(row(12.01, 7.99), quantity)
    assert not pincap.caught(row(11.99, 7.99), quantity)
    assert not pincap.caught(row(12.01, 8.01), quantity)
    # 2.5 and 2.01 ps out, the nearer 0.01 ps past the 2 ps bound
    assert pincap.margin(row(12.5, 7.99), quantity) == pytest.approx(0.01)
    assert pincap.margin(row(12.01, 7.5), quantity) == pytest.approx(0.01)
    assert pincap.margin(row(11.0, 9.5), quantity) == pytest.approx(-1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_least_margin_in_both_orders(order):
    larger = made_up_row(delay=(10.0, 12.5, 13.0, 7.5), transition=(20.0, 26.0, 24.0, 14.0), pin="A")
    smaller = made_up_row(delay=(10.0, 11.0, 12.1, 7.0), transition=(20.0, 15.0, 21.0, 17.0), pin="B")
    rows = [larger, smaller][::order]
    assert pincap.worst(rows, "delay")["pin"] == "A"
    assert pincap.worst(rows, "transition")["pin"] == "A"
    assert [row["pin"] for row in pincap.margins(rows, "delay")] == ["B", "A"]
    assert [row["pin"] for row in pincap.margins(rows, "transition")] == ["B", "A"]


def test_compare_row_looks_up_the_edge_at_three_loads(tmp_path):
    written = read(made_up_library(tmp_path))
    row = pincap.compare_row(written, RECEIVER, "A", "fall", 2, 15.0, {"delay": 3.0, "transition": 50.0}, 1.35)
    # 2 copies of the 0.9 fF fall capacitance; fall delay is 3 times, fall transition 4 times the rise delay
    assert row["load_ff"] == pytest.approx(1.8)
    for quantity, scale in (("delay", 3), ("transition", 4)):
        for shift, load in (("", 1.8), ("_up", 1.8 * 1.35), ("_down", 1.8 / 1.35)):
            expected = scale * liberty.bilinear(INDEX_1, INDEX_2, np.array(DELAY_RISE, dtype=float), 15.0, load)
            assert row[f"table_{quantity}{shift}_ps"] == pytest.approx(expected)
    assert row["ngspice_transition_ps"] == 50.0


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


# listing in the pending list

MISSING = made_up_row(transition=(27.92, 18.37, 20.0, 16.0))
PASSING = made_up_row(cell=DRIVER)
TEXT = "rise transition -9.55 ps (-34.2%) against 2.00 ps allowed"
KEY = f"exgp:arc:{RECEIVER}/A/capacitance/tt"


@pytest.mark.parametrize("reason", [f"exgp check-pincap: {TEXT}",
                                    f"exgp check-pincap: {TEXT}. One capacitance per edge cannot hold both."])
def test_listed_miss_passes(reason):
    assert pincap.listing_problems([MISSING, PASSING], {KEY: reason, "exgp:arc:*": "locked"}, "tt") == []


def test_unlisted_miss_fails():
    problems = pincap.listing_problems([MISSING, PASSING], {}, "tt")
    assert problems == [f"{RECEIVER} A misses ({TEXT}), but {KEY} is not in the pending list; "
                        f"row: {KEY}  exgp check-pincap: {TEXT}"]


@pytest.mark.parametrize("reason", [
    "exgp check-pincap: rise transition -9.56 ps (-34.2%) against 2.00 ps allowed",
    f"exgp check-pincap: {TEXT}, fall delay +3.00 ps (+30.0%) against 2.00 ps allowed",
    f"exgp check-pincap: {TEXT}extra",
    TEXT,
])
def test_wrong_error_text_fails(reason):
    problems = pincap.listing_problems([MISSING], {KEY: reason}, "tt")
    assert len(problems) == 1 and "does not give the measured errors" in problems[0]


def test_listed_pin_that_passes_fails():
    key = f"exgp:arc:{DRIVER}/A/capacitance/tt"
    problems = pincap.listing_problems([PASSING], {key: "exgp check-pincap: rise delay"}, "tt")
    assert problems == [f"{key} is in the pending list, but {DRIVER} A passes"]


def test_listed_pin_not_checked_fails_at_its_corner_only():
    rows = {KEY: f"exgp check-pincap: {TEXT}", f"exgp:arc:{RECEIVER}/B/capacitance/tt": "exgp check-pincap: x",
            f"exgp:arc:{RECEIVER}/B/capacitance/ss": "exgp check-pincap: x"}
    problems = pincap.listing_problems([MISSING], rows, "tt")
    assert problems == [f"exgp:arc:{RECEIVER}/B/capacitance/tt is in the pending list, but that pin was not "
                        "checked at tt"]


def test_scope_of_a_sample_leaves_other_cells_rows_alone():
    rows = {KEY: f"exgp check-pincap: {TEXT}", f"exgp:arc:{RECEIVER}/B/capacitance/tt": "exgp check-pincap: x",
            "exgp:arc:AOI22xp5_ASAP7_75t_R/B1/capacitance/tt": "exgp check-pincap: x"}
    problems = pincap.listing_problems([MISSING], rows, "tt", {RECEIVER})
    assert problems == [f"exgp:arc:{RECEIVER}/B/capacitance/tt is in the pending list, but that pin was not "
                        "checked at tt"]
    assert len(pincap.listing_problems([MISSING], rows, "tt")) == 2


def test_checked_cells_of_the_sample():
    config = {"run": {"kit": "asap7", "cells": ["INVx2", "NAND3xp33"], "flavours": ["R", "L"]},
              "sample": {"cells": ["INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "INVx2_ASAP7_75t_L"]}}
    written = ["INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "INVx2_ASAP7_75t_L"]
    cells, absent = pincap.checked_cells(config, written, ["INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_L"], sample=True)
    assert cells == ["INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_L"]
    assert absent == ["BUFx2_ASAP7_75t_R"]


def test_checked_cells_are_the_written_ones():
    config = {"run": {"kit": "asap7", "cells": ["INVx2", "NAND3xp33"], "flavours": ["R", "L"]}}
    written = ["INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "INVx2_ASAP7_75t_L"]
    drivers = ["INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_L"]
    cells, absent = pincap.checked_cells(config, written, drivers)
    assert cells == ["INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_L", "NAND3xp33_ASAP7_75t_R"]
    assert absent == ["NAND3xp33_ASAP7_75t_L"]
    with pytest.raises(PincapError, match="INVx2_ASAP7_75t_L is not written"):
        pincap.checked_cells(config, written[:2], drivers)


def setup_of(cell, inputs):
    return type("Setup", (), {"circuit": Circuit(cell, "cell.sp", [], inputs, "Y", "model.pm", 25.0, 0.7)})()


def test_written_inputs_must_be_the_kits():
    written = {"R": pincap.Written({}, {(DRIVER, "A"): {}, (RECEIVER, "A"): {}, (RECEIVER, "B"): {}}, "A")}
    setups = {DRIVER: setup_of(DRIVER, ["A"]), RECEIVER: setup_of(RECEIVER, ["B", "A"])}
    assert pincap.same_inputs(written, setups, {"R": DRIVER}, [DRIVER, RECEIVER]) == [
        (DRIVER, "A"), (RECEIVER, "B"), (RECEIVER, "A")]
    setups[RECEIVER] = setup_of(RECEIVER, ["A", "B", "C"])
    with pytest.raises(PincapError, match="the written inputs are A B, the kit's A B C"):
        pincap.same_inputs(written, setups, {"R": DRIVER}, [DRIVER, RECEIVER])
    setups[DRIVER] = setup_of(DRIVER, ["I"])
    with pytest.raises(PincapError, match="the written input is A, the kit's I"):
        pincap.same_inputs(written, setups, {"R": DRIVER}, [DRIVER, RECEIVER])


# missing or garbled inputs

def garble_values(text):
    return text.replace("values ( \\\n            \"1.0000, ", "values ( \\\n            \"1.0000 x, ", 1)


@pytest.mark.parametrize("edit, cells, message", [
    (lambda text: text, ["NOR2x1_ASAP7_75t_R"], "cell NOR2x1_ASAP7_75t_R missing"),
    (lambda text: re.sub(r"  cell \(INVx2.*?\n  }\n", "", text, count=1, flags=re.S), [], f"cell {DRIVER} missing"),
    (lambda text: text.replace("rise_capacitance : 0.800000;", "", 1), [DRIVER], "rise_capacitance missing"),
    (lambda text: text.replace("fall_capacitance : 0.900000;", "fall_capacitance : 0.9x;", 1), [DRIVER],
     "fall_capacitance is not a number"),
    (lambda text: text.replace("fall_capacitance : 0.900000;", "fall_capacitance : -0.9;", 1), [DRIVER],
     "fall_capacitance is not positive"),
    (lambda text: text.replace("direction : input;", "direction : output;", 1), [], f"{DRIVER} has no input pin"),
    (garble_values, [], "values does not read"),
    (lambda text: text.replace('index_2 ("1, 2, 4");', 'index_2 ("1, 2");', 3), [], "values are (3, 3)"),
    (lambda text: text.replace("cell_fall", "cell_fell", 1), [], "0 cell_fall tables"),
    (lambda text: text[:len(text) // 2], [], "does not parse"),
])
def test_garbled_library_fails(tmp_path, edit, cells, message):
    with pytest.raises(PincapError, match=re.escape(message)):
        read(made_up_library(tmp_path, edit), cells=cells)


def test_library_gives_every_input_and_the_driver_pin(tmp_path):
    written = read(made_up_library(tmp_path), cells=[DRIVER, RECEIVER])
    assert sorted(written.caps) == [(DRIVER, "A"), (RECEIVER, "A"), (RECEIVER, "B")]
    assert written.driver_pin == "A"


def test_missing_library_or_other_thresholds_fail(tmp_path):
    with pytest.raises(PincapError, match="cannot read"):
        read(str(tmp_path / "absent.lib"))
    with pytest.raises(PincapError, match="input_threshold_pct_rise"):
        read(made_up_library(tmp_path), header=make_header(input_threshold_pct_rise="40"))


def test_garbled_settings_fail():
    settings = {"least_copies": 4, "factor": 1.35}
    assert pincap.read_settings({"pincap_check": settings}) == settings
    for key, value in (("factor", "1.35"), ("factor", 1.0), ("least_copies", 0), ("least_copies", 4.0)):
        with pytest.raises(PincapError, match=f"pincap_check\\] {key}"):
            pincap.read_settings({"pincap_check": {**settings, key: value}})
    with pytest.raises(PincapError, match="least_copies missing"):
        pincap.read_settings({"pincap_check": {"factor": 1.35}})
    with pytest.raises(PincapError, match="no \\[pincap_check\\] table"):
        pincap.read_settings({})


def report_line(pin="A", edge="rise", copies="5"):
    return f"{RECEIVER},{pin},{edge},{copies}" + ",1.0" * (len(pincap.REPORT_FIELDS) - 4)


@pytest.mark.parametrize("lines, message", [
    ([report_line()], "1 pin edges missing, first NAND3xp33_ASAP7_75t_R A fall"),
    ([report_line(), report_line(edge="fall", copies="five")], "garbled"),
    ([report_line(), report_line(edge="fell")], "garbled"),
    ([report_line(), report_line(edge="fall").replace("1.0", "nan", 1)], "garbled"),
    ([report_line(), report_line(edge="fall")[:-4]], "14 fields"),
    ([report_line(), report_line(edge="fall"), report_line()], "twice"),
])
def test_garbled_report_fails(tmp_path, lines, message):
    path = tmp_path / "pincap_check.tt.csv"
    path.write_text("\n".join([",".join(pincap.REPORT_FIELDS)] + lines) + "\n")
    with pytest.raises(PincapError, match=message):
        pincap.read_report(str(path), [(RECEIVER, "A")])


def test_report_reads_back(tmp_path):
    path = tmp_path / "pincap_check.tt.csv"
    pincap.write_csv(str(path), pincap.REPORT_FIELDS, [MISSING, {**MISSING, "edge": "fall"}])
    rows = pincap.read_report(str(path), [(RECEIVER, "A")])
    assert rows[(RECEIVER, "A", "rise")] == MISSING


def test_missing_report_or_other_columns_fail(tmp_path):
    with pytest.raises(PincapError, match="cannot read"):
        pincap.read_report(str(tmp_path / "absent.csv"), [])
    path = tmp_path / "pincap_check.tt.csv"
    path.write_text(",".join(pincap.REPORT_FIELDS[:-1]) + "\n")
    with pytest.raises(PincapError, match="not a pin capacitance check report"):
        pincap.read_report(str(path), [])


@pytest.mark.parametrize("text", ["", "{}", '{"written": "INVx2_ASAP7_75t_R"}'])
def test_garbled_run_record_fails(tmp_path, text):
    path = tmp_path / "run.tt.json"
    path.write_text(text)
    with pytest.raises(PincapError, match="written cells"):
        pincap.read_written(str(path))


@pytest.mark.parametrize("text", [None, "exgp:holdout\n"])
def test_missing_or_garbled_pending_list_fails(tmp_path, text):
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PincapError, match="pending"):
        pincap.read_pending(str(path))


def test_command_fails_on_a_missing_library_before_any_run(tmp_path, capsys):
    (tmp_path / "reports").mkdir()
    written = [f"INVx2_ASAP7_75t_{flavour}" for flavour in ("R", "L", "SL")]
    (tmp_path / "reports" / "run.tt.json").write_text(json.dumps({"written": written}))
    code = cli.main(["check-pincap", "--kit", "asap7", "--corner", "tt", "--build", str(tmp_path)])
    assert code == 1
    assert "exgp_asap7sc7p5t_R_tt.lib: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "run").exists() and not (tmp_path / "cache").exists()


# deck

def test_deck_drives_every_copy_on_the_real_pin():
    driver = Circuit(DRIVER, "inv.sp", ["VSS", "VDD", "A", "Y"], ["A"], "Y", "model.pm", 25.0, 0.7, supplies=ASAP7_SUPPLIES)
    receiver = Circuit(RECEIVER, "nand.sp", ["VSS", "VDD", "A", "B", "C", "Y"], ["A", "B", "C"], "Y", "model.pm",
                       25.0, 0.7, supplies=ASAP7_SUPPLIES)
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

NAND = Circuit(RECEIVER, "cell.sp", ["VSS", "VDD", "A", "B", "C", "Y"], ["A", "B", "C"], "Y", "model.pm", 25.0, 0.7, supplies=ASAP7_SUPPLIES)


def test_capacitance_against_a_hand_calculation():
    edge = Edge("p", "A", {}, True, False, 20.0, 1.44, 100.0, 0.5)
    values, _ = spice._derive("pincap", NAND, make_header(), edge,
                              (-4.2e-16, -1.75e-16, -3.15e-16, 20e-12, 32e-12, 0.0))
    # 0.175 fC over 0.7 V times half the swing, 0.42 fC and 0.315 fC over 0.7 V, 12 ps
    assert values == pytest.approx({"capacitance": 0.5, "charge_over_swing": 0.6, "charge_over_ramp": 0.45,
                                    "transition": 12.0})


def test_swing_share_at_forty_percent():
    header = make_header(input_threshold_pct_rise="40", input_threshold_pct_fall="40")
    assert spice.swing_share(header, True) == pytest.approx(0.4)
    assert spice.swing_share(header, False) == pytest.approx(0.6)
    rising = Edge("r", "A", {}, True, False, 20.0, 1.44, 100.0, 0.5)
    falling = Edge("f", "A", {}, False, True, 20.0, 1.44, 100.0, 0.5)
    # 0.112 fC over 0.7 V times 0.4, and 0.168 fC over 0.7 V times 0.6
    values, _ = spice._derive("pincap", NAND, header, rising, (-4.2e-16, -1.12e-16, -3e-16, 20e-12, 32e-12, 0.0))
    assert values["capacitance"] == pytest.approx(0.4)
    values, _ = spice._derive("pincap", NAND, header, falling, (4.2e-16, 1.68e-16, 3e-16, 20e-12, 32e-12, 0.7))
    assert values["capacitance"] == pytest.approx(0.4)


# the build

def build_rows(kit_name, build, corner):
    with open(f"configs/{kit_name}.toml", "rb") as handle:
        config = tomllib.load(handle)
    kit = Kit(kit_name, corner, headers=config["headers"][corner])
    drivers = {flavour: kit.reference_cell(flavour) for flavour in config["run"]["flavours"]}
    summary = os.path.join(build, "reports", f"run.{corner}.json")
    written = pincap.read_written(summary)
    # a build of the CI sample checks the sample's cells, and its rows stand under the CI configuration's name
    sample = startup.read_pending_name(summary) != kit_name
    cells, absent = pincap.checked_cells(config, written, drivers.values(), sample)
    pins = []
    for flavour, driver in drivers.items():
        library = pincap.read_library(records.library_path(build, flavour, corner), kit.header(flavour), driver,
                                      [cell for cell in cells if flavour_of(cell) == flavour])
        pins += list(library.caps)
    rows = list(pincap.read_report(os.path.join(build, "reports", f"pincap_check.{corner}.csv"), pins).values())
    return rows, set(cells) | set(absent)


# the kits' pin checks as the Makefile runs them: sky130hd at TT only, where its reference inverter is written
CHECKED = [("asap7", BUILD, "tt"), ("asap7", BUILD, "ff"), ("asap7", BUILD, "ss"),
           ("sky130hd", os.path.join(BUILD, "sky130hd"), "tt")]


@pytest.mark.parametrize("kit_name, build, corner", CHECKED)
def test_misses_of_the_build_are_listed(kit_name, build, corner):
    rows, scope = build_rows(kit_name, build, corner)
    problems = pincap.listing_problems(rows, pincap.read_pending("signoff/pending"), corner, scope)
    assert not problems, "; ".join(problems)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: at the 2 ps floor of the arc bound a capacitance off by 1.35 moves the INVx2 "
                          "delay into the real pins by less than 2 ps on most edges (reports/pincap_check.md)")
@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_factor_caught_by_delay(corner):
    missed = [f"{row['cell']} {row['pin']} {row['edge']}" for row in build_rows("asap7", BUILD, corner)[0]
              if not pincap.caught(row, "delay")]
    assert not missed, f"a capacitance off by 1.35 is not caught by delay on {', '.join(missed)}"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: with the edge charge the delay of inv_2 into copies of its own pin A already "
                          "misses by +6.10 ps on the fall edge, so a capacitance 1.35 times smaller lands 0.25 ps "
                          "inside the bound; the transition comparison still catches it (reports/sky130hd.md)")
def test_factor_caught_by_delay_on_sky130hd():
    rows = build_rows("sky130hd", os.path.join(BUILD, "sky130hd"), "tt")[0]
    missed = [f"{row['cell']} {row['pin']} {row['edge']}" for row in rows if not pincap.caught(row, "delay")]
    assert not missed, f"a capacitance off by 1.35 is not caught by delay on {', '.join(missed)}"
