import re
import tomllib
from types import SimpleNamespace

import pytest

from conftest import make_header
from exgp import cli, flow, pincap_study, spice, startup
from exgp.logic import ArcState
from exgp.pincap_study import StudyError
from exgp.spice import Circuit, Edge, SessionError

# the supply pins of the ASAP7 cells and their nodes in a deck
ASAP7_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

CONFIG = "configs/asap7.toml"


def polynomial(capacitance):
    return 3 + 5 * capacitance + 2 * capacitance ** 2


def evaluator(function, calls):
    def evaluate(guesses, round_):
        calls.append(round_)
        return {key: (function(value), 0.0) for key, value in guesses.items()}
    return evaluate


# secant

def test_secant_finds_a_known_root():
    goal = polynomial(0.4)
    calls = []
    start = [(value, polynomial(value), 0.0) for value in (0.2, 0.7, 1.1)]
    settled = [(0.3, polynomial(0.3), 0.0), (0.5, polynomial(0.5), 0.0)]
    found = pincap_study.equivalents(evaluator(polynomial, calls),
                                     {"open": (goal, start), "settled": (polynomial(0.3), settled)})
    assert abs(found["open"][1] - goal) <= pincap_study.TOLERANCE_PS
    assert found["open"][0] == pytest.approx(0.4, abs=1e-3)
    assert found["settled"][0] == 0.3
    assert 0 < len(calls) < pincap_study.ROUNDS


def test_secant_fails_after_its_limit_without_a_root():
    calls = []
    start = [(0.5, 4.25, 0.0), (1.0, 5.0, 0.0)]
    with pytest.raises(StudyError, match="after 6 rounds, first x"):
        pincap_study.equivalents(evaluator(lambda value: 4 + value ** 2, calls), {"x": (3.0, start)}, limit=6)
    assert calls == list(range(6))


def test_step_stays_between_bracketing_points_and_above_zero():
    # linear between (1, 10) and (2, 14): 12 ps at 1.5 fF
    points = [(1.0, 10.0, 0.0), (2.0, 14.0, 0.0), (4.0, 22.0, 0.0)]
    assert pincap_study.next_capacitance(points, 12.0) == pytest.approx(1.5)
    # the secant through (0.5, 8) and (1, 10) reaches 3 ps at -0.75 fF, so half the smallest load is tried
    assert pincap_study.next_capacitance([(0.5, 8.0, 0.0), (1.0, 10.0, 0.0)], 3.0) == pytest.approx(0.25)
    with pytest.raises(StudyError, match="two points"):
        pincap_study.next_capacitance([(1.0, 10.0, 0.0)], 12.0)


# error

def test_error_against_a_hand_calculation():
    # 0.18 ps over 8.97 ps, and -0.5 ps over 8 ps
    assert pincap_study.error_pct(9.15, 8.97) == pytest.approx(2.006689)
    assert pincap_study.error_pct(7.5, 8.0) == pytest.approx(-6.25)


# missing or garbled results

NAND = Circuit("NAND3xp33_ASAP7_75t_R", "nand.sp", ["VSS", "VDD", "A", "B", "C", "Y"], ["A", "B", "C"], "Y",
               "model.pm", 25.0, 0.7, supplies=ASAP7_SUPPLIES)
GOOD = (-5.6e-16, -4.9e-16, -1.75e-16, 20e-12, 32e-12, 0.0)


def rising(stop=100.0):
    return Edge("NAND3xp33_ASAP7_75t_R:A.rise", "A", {"B": 1, "C": 1}, True, False, 20.0, 1.44, stop, 0.5)


def test_charges_against_a_hand_calculation():
    values, _ = pincap_study.charges(NAND, make_header(), rising(), GOOD)
    # 0.56 fC, 0.49 fC over 0.7 V, and 0.175 fC over half of 0.7 V
    assert values == pytest.approx({"a": 0.8, "b": 0.7, "c": 0.5})


@pytest.mark.parametrize("position", range(6))
def test_missing_measurement_gives_no_value(position):
    raw = list(GOOD)
    raw[position] = None
    values, reason = pincap_study.charges(NAND, make_header(), rising(), raw)
    assert values is None and reason == "measurement missing"


class FakeRunner:
    def __init__(self, log):
        self.log = log
        self.stops = []

    def run(self, sessions):
        for session in sessions:
            self.stops.append(float(re.search(r"^tran \S+ (\S+)p", session.deck, re.M).group(1)))
            session.deck_path, session.log_path = f"{session.name}.sp", f"{session.name}.log"
            session.results = spice.parse_results(self.log, session.keys, session.width)
            session.cpu_seconds = 0.25
        return sessions


def charge_job(log):
    setup = SimpleNamespace(circuit=NAND, view=SimpleNamespace(header=make_header()))
    return FakeRunner(log), [pincap_study.charge_job(setup, [rising()], "nand_study_charge")]


def test_result_missing_after_every_extension_fails_naming_deck_and_log():
    runner, jobs = charge_job("EXGP NAND3xp33_ASAP7_75t_R:A.rise -5.6e-16 -1e30 -1.75e-16 2e-11 3.2e-11 0\n")
    with pytest.raises(StudyError, match=re.escape("measurement missing (deck nand_study_charge_3.sp, log "
                                                   "nand_study_charge_3.log)")):
        pincap_study.measure(runner, jobs)
    assert runner.stops == [100, 200, 400, 800]


def test_garbled_result_line_fails():
    runner, jobs = charge_job("EXGP NAND3xp33_ASAP7_75t_R:A.rise -5.6e-16 -4.9e-16 x -2e-11 3.2e-11 0\n")
    with pytest.raises(SessionError, match="does not parse"):
        pincap_study.measure(runner, jobs)
    runner, jobs = charge_job("EXGP NAND3xp33_ASAP7_75t_R:A.rise -5.6e-16 -4.9e-16 2e-11 3.2e-11 0\n")
    with pytest.raises(SessionError, match="has 5 values, expected 6"):
        pincap_study.measure(runner, jobs)


def test_settled_result_measured_once():
    runner, jobs = charge_job("EXGP NAND3xp33_ASAP7_75t_R:A.rise " + " ".join(f"{v:g}" for v in GOOD) + "\n")
    found, seconds = pincap_study.measure(runner, jobs)
    assert found["NAND3xp33_ASAP7_75t_R:A.rise"] == pytest.approx({"a": 0.8, "b": 0.7, "c": 0.5})
    assert runner.stops == [100] and seconds == 0.25


def test_missing_or_garbled_report_fails(tmp_path):
    chosen = pincap_study.selection(startup.load_config("configs/asap7.toml"))
    with pytest.raises(StudyError, match="cannot read"):
        pincap_study.read_report(str(tmp_path / "absent.csv"), chosen)
    path = tmp_path / "pincap_study.tt.csv"
    row = "R,INVx2 A,rise,20" + ",1.0" * (len(pincap_study.REPORT_FIELDS) - 4)
    path.write_text(",".join(pincap_study.REPORT_FIELDS) + "\n" + row + "\n")
    with pytest.raises(StudyError, match="1 rows, the study has 72"):
        pincap_study.read_report(str(path), chosen)
    path.write_text(",".join(pincap_study.REPORT_FIELDS) + "\n" + row.replace(",20,", ",twenty,") + "\n")
    with pytest.raises(StudyError, match="garbled"):
        pincap_study.read_report(str(path), chosen)
    path.write_text(",".join(pincap_study.REPORT_FIELDS[:-1]) + "\n")
    with pytest.raises(StudyError, match="not a pin capacitance study report"):
        pincap_study.read_report(str(path), chosen)


def test_selection_by_kind_in_every_flavour():
    chosen = pincap_study.selection(startup.load_config("configs/asap7.toml"))
    assert pincap_study.study_cells(chosen)[:2] == ["INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R"]
    assert len(pincap_study.study_loads(chosen)) == 36
    with pytest.raises(StudyError, match=r"names no pins to study \(\[study.pincap\]\)"):
        pincap_study.selection(startup.load_config("configs/sky130hd.toml"))


# decks

def made_up_setup(circuit, arcs):
    view = SimpleNamespace(header=make_header(), index_2=[0.72, 1.44], flavour="R")
    return flow.Setup(view, circuit, SimpleNamespace(arcs=arcs))


INVERTER = Circuit("INVx2_ASAP7_75t_R", "inv.sp", ["VSS", "VDD", "A", "Y"], ["A"], "Y", "model.pm", 25.0, 0.7, supplies=ASAP7_SUPPLIES)
NOR = Circuit("NOR2x1_ASAP7_75t_R", "nor.sp", ["VSS", "VDD", "A", "B", "Y"], ["A", "B"], "Y", "model.pm", 25.0, 0.7, supplies=ASAP7_SUPPLIES)


def test_charge_deck_integrates_over_the_ramp_and_to_the_crossing():
    setup = made_up_setup(NAND, [])
    deck = pincap_study.charge_session(setup, [rising()], "nand").deck
    assert deck.startswith("exgp input charge NAND3xp33_ASAP7_75t_R\n")
    # 20 ps between 10% and 90% is a 25 ps ramp from 5 ps, crossing 50% at 17.5 ps
    assert "meas tran onramp integ i(vin_a) from=5p to=30p" in deck
    assert "meas tran early integ i(vin_a) from=0 to=17.5p" in deck
    assert "meas tran charge integ i(vin_a) from=0 to=100p" in deck


def test_drive_deck_ties_both_receivers_to_the_driver():
    driver = made_up_setup(INVERTER, [ArcState(INVERTER.cell, "A", "negative_unate", (), "")])
    nor = made_up_setup(NOR, [ArcState(NOR.cell, "B", "negative_unate", (("A", 0),), "")])
    nand = made_up_setup(NAND, [ArcState(NAND.cell, "A", "negative_unate", (("B", 1), ("C", 1)), "")])
    edges = [Edge("k.rise.real", "A", {}, False, True, 20.0, 1.0, 100.0, 0.25)]
    deck = pincap_study.drive_session(driver, [(nor, "B"), (nand, "A")], 0, edges, "k").deck
    assert deck.splitlines()[0] == f"exgp pin capacitance study {INVERTER.cell} into {NOR.cell}:B {NAND.cell}:A"
    assert f"xdriver vss vdd A Y {INVERTER.cell}" in deck
    assert f"xload1 vss vdd side1_A Y out1 {NOR.cell}" in deck and "vside1_A side1_A 0 0\n" in deck
    assert f"xload2 vss vdd Y side2_B side2_C out2 {NAND.cell}" in deck and "vside2_C side2_C 0 0.7\n" in deck
    assert "cload1 out1 0 0.72f" in deck and "cload2 out2 0 0.72f" in deck
    assert "vdd vdd 0 0.7\n" in deck and "meas tran tout when v(y)=0.35 rise=1" in deck
    assert [line for line in deck.splitlines() if line.startswith(".include")] == [
        '.include "model.pm"', '.include "inv.sp"', '.include "nor.sp"', '.include "nand.sp"']


def test_drive_deck_runs_clean_on_ngspice(real_kit, tmp_path):
    # the receiver whose first operating point reported a singular matrix with the supply written as {vdd}
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    runner = real_kit.runner(str(tmp_path), workers=1)
    setups = flow.prepare(real_kit, ["INVx2_ASAP7_75t_SL", "NOR2x1_ASAP7_75t_SL"], str(tmp_path))
    flow.characterise_logic(runner, setups)
    flow.pin_capacitance(runner, setups, config)
    driver, receiver = setups["INVx2_ASAP7_75t_SL"], setups["NOR2x1_ASAP7_75t_SL"]
    edges = [Edge(f"k.{edge}", "A", {}, edge == "fall", edge == "rise", 20.0, 1.0, 70.0, 0.25)
             for edge in ("rise", "fall")]
    found, _ = pincap_study.measure(runner, [pincap_study.drive_job(driver, [(receiver, "A")], 0, edges, "k")])
    for edge in ("rise", "fall"):
        assert 2 < found[f"k.{edge}"]["delay"] < 10


# command

def test_other_kit_fails(tmp_path, capsys):
    assert cli.main(["study-pincap", "--kit", "nokit", "--corner", "tt", "--build", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
