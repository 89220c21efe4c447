"""which arc states try a transfer, and what a fallback costs, through characterise.attempt with a stand-in
for the measuring and fitting of one round"""
import pickle
import tomllib
from types import SimpleNamespace

import pytest

from exgp import characterise, flow, plan

SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
S0 = 20
C_IN = 0.6
NAND = "NAND3xp33_ASAP7_75t_L/A/negative/B1_C1"
NOR = "NOR2x1_ASAP7_75t_L/A/negative/B0"
PLAN_C = {"plan": "C", "slew_axis": "unscaled", "correction": "offset"}


def project():
    with open("configs/asap7.toml", "rb") as handle:
        return tomllib.load(handle)


def setup(name, flavour="L"):
    cell = name.split("/")[0]
    arc = SimpleNamespace(name=name, pin="A")
    return cell, SimpleNamespace(view=SimpleNamespace(flavour=flavour, index_1=SLEWS, index_2=LOADS, load_floor=0.0),
                                 logic=SimpleNamespace(arcs=[arc]), caps={"A": {"capacitance": C_IN}})


class Gate:
    def __init__(self, share):
        self.share = share

    def describe(self):
        return f"share {self.share}"


def stand_in(misses, calls):
    """plans as the run makes them; a transfer arc state named in misses misses its gate"""
    def process(runner, setups, modes, effort_slews, priors, taus, config, omit, corner, dense, carried=None):
        calls.append({name: mode for name, mode in modes.items()
                      if any(arc.name == name for s in setups.values() for arc in s.logic.arcs)})
        results = {}
        for cell, item in setups.items():
            arc = item.logic.arcs[0]
            mode = modes[arc.name]
            result = characterise.CellResult(item, {arc.name: mode},
                                             {arc.name: characterise.plan_of(item, arc, mode, S0, config, corner)})
            result.gate[f"{arc.name}/{corner}"] = Gate(1.5 if mode == "transfer" and arc.name in misses else 0.5)
            result.holdout_points[arc.name] = 6
            result.cpu, result.holdout_cpu = (10.0, 20), (3.0, 12)
            results[cell] = result
        return results
    return process


def run_attempt(monkeypatch, config, corner, misses=(), names=(NAND, NOR), priors=None):
    calls = []
    monkeypatch.setattr(characterise, "process", stand_in(set(misses), calls))
    setups = dict(setup(name) for name in names)
    priors = {name: "model" for name in names} if priors is None else priors
    modes = characterise.first_modes(config, corner, setups, priors)
    record = characterise.Attempts()
    characterise.attempt(None, setups, modes, {}, priors, {}, config, {}, corner, False, record)
    return calls, record


def test_reference_choice_runs_no_transfer_round(monkeypatch):
    config = project()
    config["transfer"]["choice"]["ff"]["L"] = "reference"
    calls, record = run_attempt(monkeypatch, config, "ff")
    assert calls == [{NAND: "reference", NOR: "reference"}]
    assert record.fallbacks == [] and record.gate == {} and record.cost == {}
    assert {entry["first"] for entry in record.modes.values()} == {"reference"}


def test_transfer_choice_tries_every_arc_state_with_a_prior(monkeypatch):
    config = project()
    config["transfer"]["choice"]["ff"]["L"] = PLAN_C
    calls, record = run_attempt(monkeypatch, config, "ff", priors={NAND: "model"})
    # the NOR2x1 arc state has no prior, as when it missed at TT
    assert calls == [{NAND: "transfer", NOR: "reference"}]
    assert record.modes[NAND]["fit_points"] == 10 and record.modes[NOR]["fit_points"] == 23


def test_fallback_counts_the_transfer_points_among_the_reference_plan(monkeypatch):
    config = project()
    config["transfer"]["choice"]["ff"]["L"] = PLAN_C
    calls, record = run_attempt(monkeypatch, config, "ff", misses=[NAND])
    assert calls == [{NAND: "transfer", NOR: "transfer"}, {NAND: "reference"}]
    assert record.fallbacks == [NAND]
    # plan C: the effort line at S0 (2), slew 5 ps at 0.36 and 23.04 fF (2), 80 ps at the same loads (2), the
    # midpoint of 160 and 320 ps at 0.36 fF (1), 320 ps at 0.36, 1.44 and 23.04 fF (3): 10 points.
    # The reference plan: the effort line and the largest load at S0 (3), then 3 + 4 + 5 + 2 + 6 = 20: 23 points,
    # of which the fallback runs 23 - 10 = 13
    assert record.modes[NAND] == {"first": "transfer", "final": "reference", "transfer_fit_points": 10,
                                  "fit_points": 23, "new_fit_points": 13, "transfer_holdout_points": 6}
    assert record.modes[NOR] == {"first": "transfer", "final": "transfer", "transfer_fit_points": 10,
                                 "fit_points": 10, "new_fit_points": 10, "transfer_holdout_points": 0}
    assert record.gate[f"{NAND}/ff"]["share"] == 1.5


def test_fallback_plan_holds_every_transfer_point():
    config = project()
    config["transfer"]["choice"]["ff"]["L"] = PLAN_C
    _, item = setup(NAND)
    arc = item.logic.arcs[0]
    transfer = characterise.plan_of(item, arc, "transfer", S0, config, "ff")
    reference = characterise.plan_of(item, arc, "reference", S0, config, "ff")
    reused = plan.reused_by_fallback(reference, transfer)
    assert (len(transfer), len(reference), reused) == (10, 23, 10)
    key = {(p.slew, p.load) for p in reference}
    assert all((p.slew, p.load) in key for p in transfer)


def test_fallback_refuses_a_transfer_point_off_the_reference_plan():
    reference = [plan.Point(20, 0.6, "h1"), plan.Point(20, 2.4, "h4")]
    with pytest.raises(ValueError, match="240 ps, 0.36 fF is not in the reference plan"):
        plan.reused_by_fallback(reference, [plan.Point(20, 0.6, "h1"), plan.Point(240, 0.36)])


def test_prior_sources():
    config = project()
    config["transfer"]["choice"]["tt"]["L"] = PLAN_C
    config["transfer"]["choice"]["ff"]["SL"] = PLAN_C
    assert characterise.prior_source(config, "tt", "L") == ("R", "tt")
    assert characterise.prior_source(config, "ff", "SL") == ("SL", "tt")
    assert characterise.prior_source(config, "ff", "L") is None


def test_tt_models_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="run `exgp run --corner tt` into the same build folder first"):
        characterise.load_models(str(tmp_path), "tt")


def test_models_of_another_corner_refused(tmp_path):
    (tmp_path / "models").mkdir()
    with open(tmp_path / "models" / "tt.pickle", "wb") as handle:
        pickle.dump({"corner": "ff", "taus": {}, "models": {}}, handle)
    with pytest.raises(flow.FlowError, match="does not hold the models of a run at tt"):
        characterise.load_models(str(tmp_path), "tt")


def test_garbled_models_file_fails(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "tt.pickle").write_bytes(b"not a pickle")
    with pytest.raises(flow.FlowError, match="the priors of a transfer need the models"):
        characterise.load_models(str(tmp_path), "tt")


def test_only_passing_models_are_saved(tmp_path):
    results = {}
    for name, share in ((NAND, 0.99), (NOR, 1.01)):
        cell, item = setup(name)
        result = characterise.CellResult(item, {name: "reference"}, {})
        result.models_of[name] = f"model of {name}"
        result.gate[f"{name}/tt"] = Gate(share)
        results[cell] = result
    characterise.save_models(str(tmp_path), "tt", results, {"L": 1.9})
    saved = characterise.load_models(str(tmp_path), "tt")
    assert saved["models"] == {NAND: f"model of {NAND}"} and saved["taus"] == {"L": 1.9}


# the acceptance sweep on transfer arc states near the bound

def gated_result(shares, modes):
    """one cell with two side states of pin A, negative, and one of pin B; shares and modes by arc name"""
    arcs = [SimpleNamespace(name=f"AOI_ASAP7_75t_L/A/negative/{side}", pin="A", sense="negative_unate")
            for side in ("B0", "B1")]
    arcs.append(SimpleNamespace(name="AOI_ASAP7_75t_L/B/negative/A0", pin="B", sense="negative_unate"))
    item = SimpleNamespace(view=SimpleNamespace(flavour="L", index_1=SLEWS, index_2=LOADS, load_floor=0.0),
                           logic=SimpleNamespace(arcs=arcs), caps={"A": {"capacitance": C_IN}, "B": {"capacitance": C_IN}})
    result = characterise.CellResult(item, {arc.name: modes.get(arc.name, "transfer") for arc in arcs},
                                     {arc.name: [plan.Point(S0, C_IN, "h1")] for arc in arcs})
    result.index_1, result.index_2 = SLEWS, LOADS
    for arc in arcs:
        result.gate[f"{arc.name}/ff"] = Gate(shares.get(arc.name, 0.2))
        result.holdout_points[arc.name] = 6
    points_of = {arc.name: [plan.Point(240, 0.54, "gate centre")] for arc in arcs}
    return result, points_of


def sample_config():
    config = project()
    config["holdout"]["acceptance_sample"] = {"ff": ["AOI/B/negative/A0"]}
    return config


@pytest.mark.parametrize("share, wanted", [(0.5, False), (0.5001, True)])
def test_transfer_acceptance_just_past_half_the_bound(share, wanted):
    first = "AOI_ASAP7_75t_L/A/negative/B0"
    result, points_of = gated_result({first: share}, {})
    extra = characterise.transfer_acceptance(result, sample_config(), "ff", points_of, False)
    if not wanted:
        assert extra == {}
        return
    # both side states of pin A get the points, less the cell centre the gate already ran; pin B is sampled anyway
    assert set(extra) == {first, "AOI_ASAP7_75t_L/A/negative/B1"}
    assert (240, 0.54) not in {(p.slew, p.load) for p in extra[first]}
    assert len(extra[first]) == 12 + 11 - 1
    assert result.holdout_points[first] == 6 + 22


def test_transfer_acceptance_not_for_reference_mode_or_the_sample():
    names = ["AOI_ASAP7_75t_L/A/negative/B0", "AOI_ASAP7_75t_L/B/negative/A0"]
    result, points_of = gated_result({names[0]: 0.9, names[1]: 0.9}, {names[0]: "reference"})
    assert characterise.transfer_acceptance(result, sample_config(), "ff", points_of, False) == {}


def invx2_rows(fall_slope, rise_slope):
    """h = 1 and h = 4 at S0 with the given delay slopes per unit h"""
    from exgp.spice import Edge, Measured
    rows = []
    for role, h in (("h1", 1.0), ("h4", 4.0)):
        point = plan.Point(S0, h * C_IN, role)
        pair = []
        for input_rise, slope in ((True, fall_slope), (False, rise_slope)):
            edge = Edge(f"{role}.{input_rise}", "A", {}, input_rise, not input_rise, S0, h * C_IN, 100.0, 0.5)
            pair.append(Measured(edge, {"delay": 5.0 + slope * h, "transition": 10.0}, 0))
        rows.append((point, *pair))
    return rows


def test_flavour_taus_skip_an_inverter_with_failed_points():
    setups = dict(setup(f"INVx2_ASAP7_75t_{flavour}/A/negative/only", flavour) for flavour in ("R", "L"))
    rows = {"INVx2_ASAP7_75t_R": {"INVx2_ASAP7_75t_R/A/negative/only": invx2_rows(2.0, 4.0)},
            "INVx2_ASAP7_75t_L": {"INVx2_ASAP7_75t_L/A/negative/only": invx2_rows(1.0, 3.0)}}
    s0_of = {"R": S0, "L": S0}
    assert characterise.flavour_taus(setups, rows, s0_of) == {"R": 3.0, "L": 2.0}
    failed = {("INVx2_ASAP7_75t_L", "INVx2_ASAP7_75t_L/A/negative/only"): ["a failure"]}
    assert characterise.flavour_taus(setups, rows, s0_of, failed) == {"R": 3.0}


# the switch between corners and the acceptance sample

@pytest.mark.parametrize("corner, flavours, expected", [
    ("tt", {"R"}, (False, set())),
    ("tt", {"R", "L"}, (False, {"L"})),
    ("ff", {"R", "L"}, (False, set())),
    ("ff", {"SL"}, (True, set())),
    ("ff", {"R", "SL"}, (True, set())),
    ("ss", {"R", "L", "SL"}, (False, set())),
])
def test_prior_order(corner, flavours, expected):
    config = project()
    config["transfer"]["choice"]["tt"]["L"] = PLAN_C
    config["transfer"]["choice"]["ff"]["SL"] = PLAN_C
    for flavour in ("R", "L"):
        config["transfer"]["choice"]["ff"][flavour] = "reference"
    config["transfer"]["choice"]["ss"] = {"R": "reference", "L": "reference", "SL": "reference"}
    assert characterise.prior_order(config, corner, flavours) == expected


def test_prior_order_of_a_reference_corner_choice():
    config = project()
    config["transfer"]["choice"]["tt"] = {"R": "reference", "L": "reference", "SL": "reference"}
    assert characterise.prior_order(config, "tt", {"R", "L", "SL"}) == (False, set())


def arcs_named(*names):
    return [SimpleNamespace(name=name) for name in names]


def test_accepted_everywhere_without_a_sample():
    config = project()
    config["holdout"].pop("acceptance_sample", None)
    assert characterise.accepted(config, "ss", arcs_named("INVx2_ASAP7_75t_R/A/negative/only"))


def test_accepted_at_a_corner_with_no_sample_of_its_own():
    config = project()
    config["holdout"]["acceptance_sample"] = {"ff": ["INVx2/A/negative/only"]}
    assert characterise.accepted(config, "tt", arcs_named("NOR2x1_ASAP7_75t_SL/A/negative/B0"))


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_accepted_by_name_without_the_flavour(flavour):
    config = project()
    config["holdout"]["acceptance_sample"] = {"ff": ["NOR2x1/B/negative/A0"]}
    sampled = arcs_named(f"NOR2x1_ASAP7_75t_{flavour}/B/negative/A0")
    other_pin = arcs_named(f"NOR2x1_ASAP7_75t_{flavour}/A/negative/B0")
    assert characterise.accepted(config, "ff", sampled)
    assert not characterise.accepted(config, "ff", other_pin)


@pytest.mark.parametrize("order", [0, 1])
def test_accepted_when_one_side_state_of_the_pin_is_named(order):
    config = project()
    config["holdout"]["acceptance_sample"] = {"ss": ["AOI22xp5/A1/negative/A20_B10_B21"]}
    names = ["AOI22xp5_ASAP7_75t_R/A1/negative/A20_B10_B21", "AOI22xp5_ASAP7_75t_R/A1/negative/A20_B11_B20"]
    assert characterise.accepted(config, "ss", arcs_named(*(names if order == 0 else names[::-1])))
    assert not characterise.accepted(config, "ss", arcs_named(names[1]))


def test_a_fallback_entry_runs_its_arc_state_in_reference_mode():
    config = project()
    config["transfer"]["choice"]["tt"]["L"] = PLAN_C
    config["fallback"] = [{"name": f"{NAND}/tt", "error": "made-up", "check": "test"}]
    setups = dict(setup(name) for name in (NAND, NOR))
    priors = {characterise.counterpart(name, "R"): "model" for name in (NAND, NOR)}
    assert characterise.first_modes(config, "tt", setups, priors) == {NAND: "reference", NOR: "transfer"}
    # the entry holds only at its own corner
    config["transfer"]["choice"]["ff"]["L"] = PLAN_C
    priors = {name: "model" for name in (NAND, NOR)}
    assert characterise.first_modes(config, "ff", setups, priors) == {NAND: "transfer", NOR: "transfer"}
