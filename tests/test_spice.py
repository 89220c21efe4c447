import dataclasses
import re

import pytest

from conftest import CASES
from exgp import flow, logic, spice
from exgp.kit import description
from exgp.spice import Circuit, Edge, SessionError

# the supply pins of the ASAP7 cells and their nodes in a deck
ASAP7_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

IGNORED = description("asap7")["models"]["ignored_parameters"]

ALLOWED_LOG = """\
Note: No compatibility mode selected!
Circuit: exgp arc transient invx2_asap7_75t_r
Using KLU as Direct Linear Solver
EXGP p.0.r 1e-11 3e-11 2e-11 4e-11 0
ngspice-45 done
Warning: Model issue on line 99 :
  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
unrecognized parameter (coremod) - ignored
unrecognized parameter (capmod) - ignored
unrecognized parameter (nseg) - ignored
Note: Starting dynamic gmin stepping
Error: measure  tout  when(WHEN) : out of interval
"""


# log checks

def test_allowed_log_passes():
    assert spice.check_log(ALLOWED_LOG, ("tin", "tout"), IGNORED) == []


@pytest.mark.parametrize("line", [
    "unrecognized parameter (uo) - ignored",
    "Warning: tran: timestep too small; time = 1.2e-11, timestep = 1.25e-22",
    "Error: measure  charge  when(WHEN) : out of interval",
])
def test_foreign_warning_fails(line):
    problems = spice.check_log(ALLOWED_LOG + line + "\n", ("tin", "tout"), IGNORED)
    assert len(problems) == 1 and problems[0].endswith(line)


def test_accepted_line_is_taken_whole_and_only_where_given():
    line = "Warning: m=xx on .subckt line will override multiplier m hierarchy!"
    accepted = (line,)
    assert spice.check_log(ALLOWED_LOG + "  " + line + "\n", ("tin", "tout"), IGNORED, accepted) == []
    assert len(spice.check_log(ALLOWED_LOG + line + "\n", ("tin", "tout"), IGNORED)) == 1
    for other in (line + " twice", "Warning: m=xx on .subckt line", line.replace("m=xx", "m=yy")):
        assert len(spice.check_log(ALLOWED_LOG + other + "\n", ("tin", "tout"), IGNORED, accepted)) == 1, other


def test_transient_given_up_leaves_the_point_to_its_measures():
    # the two lines of a22oi_1 at 863 ps and 23.9 fF, whose transient stopped at its stop time; the point's
    # measures decide, and a settled-output measure the transient did not reach fails the point
    given_up = ('doAnalyses: TRAN:  Timestep too small; time = 6.14593e-09, timestep = 6.25e-24: trouble with node '
                '"vin_b2#branch"\n\ntran simulation(s) aborted\n')
    assert spice.check_log(ALLOWED_LOG + given_up, ("tin", "tout"), IGNORED) == []
    reached = "EXGP p.1.r 1e-11 3e-11 2e-11 4e-11 -1e+30\n"
    assert spice.parse_results(given_up + reached, ["p.1.r"], 5)["p.1.r"][4] is None
    for line in ("tran simulation(s) aborted early", "doAnalyses: TRAN:  Timestep too small; time = 6e-09",
                 "doAnalyses: DC:  Timestep too small; time = 6e-09, timestep = 6e-24: trouble with node \"y\""):
        assert len(spice.check_log(ALLOWED_LOG + line + "\n", ("tin", "tout"), IGNORED)) == 1, line


def test_results_parse():
    log = "EXGP v0 0.7\nnoise\nEXGP v1 -1e+30\n"
    assert spice.parse_results(log, ["v0", "v1"], 1) == {"v0": [0.7], "v1": [None]}


@pytest.mark.parametrize("log, message", [
    ("EXGP v0 0.7\n", "1 result lines missing, first v1"),
    ("EXGP v0 0.7\nEXGP v1 0.1\nEXGP v0 0.7\n", "result v0 printed twice"),
    ("EXGP v0 0.7\nEXGP v1 0.1x\n", "does not parse"),
    ("EXGP v0 0.7\nEXGP v1 0.1 0.2\n", "has 2 values, expected 1"),
])
def test_bad_results_fail(log, message):
    with pytest.raises(SessionError, match=message):
        spice.parse_results(log, ["v0", "v1"], 1)


# cache key

def test_cache_key_follows_inputs(tmp_path):
    model, cell, osdi = tmp_path / "model.pm", tmp_path / "cell.sp", tmp_path / "bsimcmg.osdi"
    model.write_text(".model nmos_rvt bsimcmg_va type=1\n")
    cell.write_text(".subckt CELL A Y\n.ends\n")
    osdi.write_bytes(b"\x7fELF one")
    deck = f'title\n.include "{model}"\n.include "{cell}"\n.end\n'
    spiceinit = spice.spiceinit_text(str(osdi))

    def key(init=spiceinit):
        return spice.cache_key(deck, init, str(osdi), "ngspice-45")

    first = key()
    assert key() == first
    seen = {first}
    model.write_text(".model nmos_rvt bsimcmg_va type=1 eta0=0.07\n")
    seen.add(key())
    cell.write_text(".subckt CELL A Y\nr1 A Y 1k\n.ends\n")
    seen.add(key())
    seen.add(key(spiceinit.replace("num_threads=1", "num_threads=2")))
    osdi.write_bytes(b"\x7fELF two")
    seen.add(key())
    assert len(seen) == 5


# measurement with window extension

CIRCUIT = Circuit("INVx2_ASAP7_75t_R", "cell.sp", ["VSS", "VDD", "A", "Y"], ["A"], "Y", "model.pm", 25.0, 0.7, supplies=ASAP7_SUPPLIES)
GOOD = (10e-12, 30e-12, 20e-12, 40e-12, 0.0)
MISSING = (10e-12, None, 20e-12, 40e-12, 0.0)


class FakeRunner:
    def __init__(self, answers):
        self.answers = answers
        self.stops = []

    def rounds(self, items):
        for item in items:
            for key, text in item.points:
                self.stops.append(float(re.search(r"^tran \S+ (\S+)p", text, re.M).group(1)))
                item.results[key] = list(self.answers[len(self.stops) - 1])
                item.cpu[key] = 0.5
            name = item.name.replace(" ", "_")
            item.deck_path, item.log_path = f"{name}.sp", f"{name}.log"
        return items


def falling_edge(stop=100.0):
    return Edge("p.0.r", "A", {}, True, False, 20.0, 1.0, stop, 0.5)


def test_missing_measurement_retried_three_times(header):
    runner = FakeRunner([MISSING] * 5)
    measured, failed, cpu = spice.measure(runner, [("job", "arc", CIRCUIT, header, [falling_edge()])])
    assert runner.stops == [100, 200, 400, 800]
    assert measured == {}
    assert failed["p.0.r"].reason == "measurement missing"
    assert failed["p.0.r"].log == "job_3.log"
    assert cpu["job"] == (2.0, 4)


def test_point_good_on_second_try(header):
    runner = FakeRunner([MISSING, GOOD])
    measured, failed, _ = spice.measure(runner, [("job", "arc", CIRCUIT, header, [falling_edge()])])
    assert runner.stops == [100, 200]
    assert failed == {}
    assert measured["p.0.r"].extensions == 1
    assert measured["p.0.r"].values == pytest.approx({"delay": 20.0, "transition": 20.0})


@pytest.mark.parametrize("output_rise, rail", [(True, 0.7), (False, 0.0)])
def test_settle_rule(header, output_rise, rail):
    edge = Edge("p.0", "A", {}, not output_rise, output_rise, 20.0, 1.0, 100.0, 0.5)
    toward = -1 if output_rise else 1

    def derive(share):
        vstop = rail + toward * share * 0.7
        return spice._derive("arc", CIRCUIT, header, edge, (10e-12, 30e-12, 20e-12, 40e-12, vstop))

    settled, _ = derive(0.0099)
    assert settled == pytest.approx({"delay": 20.0, "transition": 20.0})
    unsettled, reason = derive(0.0101)
    assert unsettled is None
    assert "more than 1% of VDD from its rail" in reason


def test_unsettled_output_extended(header):
    unsettled = (10e-12, 30e-12, 20e-12, 40e-12, 0.0101 * 0.7)
    runner = FakeRunner([unsettled, GOOD])
    measured, failed, _ = spice.measure(runner, [("job", "arc", CIRCUIT, header, [falling_edge()])])
    assert runner.stops == [100, 200]
    assert failed == {} and measured["p.0.r"].extensions == 1


# real sessions

def test_session_reused_from_cache(real_kit, tmp_path):
    runner = real_kit.runner(str(tmp_path), workers=1)
    circuit = Circuit("DIVIDER", str(CASES / "divider.sp"), ["VSS", "VDD", "A", "Y"], ["A"], "Y",
                      str(CASES / "no_models.sp"), 25.0, 0.7, supplies=ASAP7_SUPPLIES)
    first, second = (spice.truth_session(circuit, logic.vectors(["A"]), "divider") for _ in range(2))
    runner.run([first])
    runner.run([second])
    assert (runner.simulated, runner.reused) == (1, 1)
    assert second.results == first.results == {"v0": [pytest.approx(0.35)], "v1": [pytest.approx(0.35)]}


def test_misspelt_model_parameter_fails_session(real_kit, tmp_path):
    circuit = flow.prepare(real_kit, ["INVx2_ASAP7_75t_R"], str(tmp_path))["INVx2_ASAP7_75t_R"].circuit
    card = tmp_path / "misspelt.pm"
    with open(real_kit.model_card()) as handle:
        card.write_text(handle.read().replace(".model nmos_rvt bsimcmg_va type = 1 \n",
                                              ".model nmos_rvt bsimcmg_va type = 1 \n+ uoo = 0.03\n", 1))
    runner = real_kit.runner(str(tmp_path), workers=1)
    with pytest.raises(logic.LogicError, match=r"unrecognized parameter \(uoo\) - ignored"):
        logic.characterise(runner, dataclasses.replace(circuit, models=str(card)))


def test_short_window_extended_on_ngspice(real_kit, tmp_path):
    setup = flow.prepare(real_kit, ["INVx2_ASAP7_75t_R"], str(tmp_path))["INVx2_ASAP7_75t_R"]
    edges = [Edge(f"p.0.{letter}", "A", {}, rise, not rise, 20.0, 1.44, 12.0, 0.5)
             for letter, rise in (("r", True), ("f", False))]
    runner = real_kit.runner(str(tmp_path), workers=2)
    measured, failed, _ = spice.measure(runner, [("inv", "arc", setup.circuit, setup.view.header, edges)])
    assert failed == {}
    for found in measured.values():
        assert found.extensions == 2 and found.edge.stop == 48.0
        assert 5 < found.values["delay"] < 20 and 5 < found.values["transition"] < 20


def test_settled_check_lies_before_the_printed_stop():
    # below 10 ns the measure stays 0.01 ps before the stop; from 10 ns on, where the stop prints to 0.1 ps, a
    # stop of 21964.44 ps printed the measure at the stop itself and ngspice refused it as out of interval
    assert spice.settled_check(6145.93) == "6145.92"
    for stop in (1.5, 999.999, 6145.93, 9999.995, 10000.0, 21964.35, 21964.44, 99999.96, 123456.0):
        assert float(spice.settled_check(stop)) < float(f"{stop:.6g}")
        assert float(f"{stop:.6g}") - float(spice.settled_check(stop)) <= 1.5
