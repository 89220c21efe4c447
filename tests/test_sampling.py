"""the surrogate-chosen plan: the seed, the stop, the count limits, the choice of candidates, the history that a
study truncates, and a cell process that dies in a round"""
import copy
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from exgp import characterise, config as config_module, flow, plan, sampling

SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
SETTINGS = {"seed": [[0, [0, 6]], [6, [0, 6]], [5.5, [2, 4]]], "per_round": 2, "reference_limit": 23,
            "transfer_limit": 12, "score": "spread_and_bias", "threshold": 0.5}


class Spread:
    """a model of 100 ps everywhere, so the bound is 5 ps, whose predictive deviation is deviation(S, C)"""
    def __init__(self, deviation):
        self.deviation = deviation

    def predict(self, slews, loads):
        return np.full(np.shape(slews), 100.0)

    def residual(self, slews, loads, return_std=False):
        return np.zeros(np.shape(slews)), self.deviation(np.asarray(slews, dtype=float), np.asarray(loads, dtype=float))


def models(deviation):
    return {(edge, quantity): Spread(deviation) for edge in ("rise", "fall") for quantity in ("delay", "transition")}


def no_bias(slews, loads):
    return np.zeros(len(slews))


def flat(share):
    """every candidate at the same share of the bound"""
    return models(lambda s, c: np.full(s.shape, 5.0 * share))


def decide(deviation_models, run=(), mode="reference", rounds=1, bias=no_bias, **changes):
    keys = {(round(float(s), 6), round(float(c), 6)) for s, c in run}
    return sampling.decide(deviation_models, bias, SLEWS, LOADS, keys, mode, rounds, dict(SETTINGS, **changes))


def test_seed_has_eight_points_at_the_corners_and_the_last_interval():
    points = sampling.seed_points(SLEWS, LOADS, 20, 0.6, SETTINGS)
    assert [(p.slew, p.load) for p in points] == [
        (20, 0.6), (20, 2.4), (5, 0.36), (5, 23.04), (320, 0.36), (320, 23.04), (240, 1.44), (240, 5.76)]
    carried = [plan.Point(320, 0.36), plan.Point(80, 2.88)]
    assert len(sampling.start(points, carried)) == 9


def test_reference_never_stops_at_its_seed():
    decision = decide(flat(0.01), rounds=0)
    assert not decision.stop and len(decision.points) == 2
    assert decide(flat(0.01), rounds=1).stop == sampling.BELOW


def test_transfer_may_stop_at_its_seed():
    assert decide(flat(0.01), mode="transfer", rounds=0).stop == sampling.BELOW


def test_score_just_past_the_threshold_in_each_direction():
    below = decide(flat(0.5 - 1e-6))
    assert below.stop == sampling.BELOW and below.points == []
    at = decide(flat(0.5 + 1e-6))
    assert not at.stop and len(at.points) == 2


def test_count_limit_in_both_modes():
    full = [(s, c) for s in SLEWS for c in LOADS][:23]
    assert decide(flat(2.0), run=full).stop == sampling.LIMIT
    assert len(decide(flat(2.0), run=full[:22]).points) == 1
    assert decide(flat(2.0), run=full[:12], mode="transfer").stop == sampling.LIMIT
    assert len(decide(flat(2.0), run=full[:11], mode="transfer").points) == 1
    assert len(decide(flat(2.0), run=full[:12]).points) == 2


def test_a_score_below_the_threshold_at_the_limit_is_a_stop_not_the_limit():
    full = [(s, c) for s in SLEWS for c in LOADS][:12]
    assert decide(flat(0.1), run=full, mode="transfer").stop == sampling.BELOW


def bump(at, height=10.0):
    """a deviation of height ps at one point and 1 ps elsewhere"""
    def deviation(s, c):
        near = np.isclose(s, at[0]) & np.isclose(c, at[1])
        return np.where(near, height, 1.0)
    return deviation


def test_two_unequal_scores_in_both_orders():
    first, second = (320, 23.04), (5, 0.36)
    for high, low in ((first, second), (second, first)):
        def deviation(s, c, high=high, low=low):
            return np.where(np.isclose(s, high[0]) & np.isclose(c, high[1]), 20.0,
                            np.where(np.isclose(s, low[0]) & np.isclose(c, low[1]), 10.0, 1.0))
        points = decide(models(deviation)).points
        assert [(p.slew, p.load) for p in points] == [high, low]


def test_the_second_point_is_a_grid_interval_from_the_first():
    def deviation(s, c):
        # the highest at 320 ps, 23.04 fF, the next at its neighbour and then far away
        score = np.ones(s.shape)
        score[np.isclose(s, 320) & np.isclose(c, 23.04)] = 30
        score[np.isclose(s, 240) & np.isclose(c, 17.28)] = 25
        score[np.isclose(s, 5) & np.isclose(c, 0.36)] = 20
        return score
    points = decide(models(deviation)).points
    assert [(p.slew, p.load) for p in points] == [(320, 23.04), (5, 0.36)]


def test_bias_score_counts_with_the_spread():
    def bias(slews, loads):
        return np.where(np.isclose(slews, 80) & np.isclose(loads, 2.88), 3.0, 0.0)
    decision = decide(flat(0.1), bias=bias)
    assert decision.best == pytest.approx(3.0) and (decision.points[0].slew, decision.points[0].load) == (80, 2.88)


def test_points_already_run_are_not_candidates():
    run = [(320, 23.04)]
    points = decide(models(bump((320, 23.04))), run=run).points
    assert (320, 23.04) not in [(p.slew, p.load) for p in points]


def test_no_candidate_left_ends_the_arc_state():
    everything = [(s, c) for s in SLEWS for c in LOADS]
    everything += [((SLEWS[i] + SLEWS[i + 1]) / 2, (LOADS[j] + LOADS[j + 1]) / 2) for i in range(6) for j in range(6)]
    assert decide(flat(2.0), run=everything, reference_limit=200).stop == sampling.EMPTY


def test_a_repeated_decision_picks_the_same_points():
    deviation = bump((40, 1.44))
    assert decide(models(deviation)).points == decide(models(deviation)).points


def test_a_score_that_is_not_finite_fails():
    with pytest.raises(sampling.SamplingError):
        decide(flat(1.0), bias=lambda slews, loads: np.full(len(slews), np.nan))
    with pytest.raises(sampling.SamplingError):
        decide(flat(1.0), bias=lambda slews, loads: np.zeros(3))


def test_stop_at_truncates_a_history():
    history = [[8, 0.9, 1.0, ""], [10, 0.6, 1.0, ""], [12, 0.45, 1.0, ""], [14, 0.2, 1.0, "below the threshold"]]
    assert sampling.stop_at(history, "reference", 0.5, SETTINGS) == (12, sampling.BELOW)
    assert sampling.stop_at(history, "reference", 0.7, SETTINGS) == (10, sampling.BELOW)
    # the seed is never a stop in reference mode, but is in transfer mode
    assert sampling.stop_at(history, "reference", 1.0, SETTINGS) == (10, sampling.BELOW)
    assert sampling.stop_at(history, "transfer", 1.0, SETTINGS) == (8, sampling.BELOW)
    with pytest.raises(sampling.SamplingError):
        sampling.stop_at(history, "reference", 0.1, SETTINGS)
    assert sampling.stop_at([[8, 0.9, 1, ""], [10, None, 1, sampling.EMPTY]], "reference", 0.5,
                            SETTINGS) == (10, sampling.EMPTY)
    # a value not known yet is no stop
    assert sampling.stop_at([[8, None, 1, ""], [10, 0.3, 1, ""]], "transfer", 0.5, SETTINGS) == (10, sampling.BELOW)
    limited = [[8, 0.9, 1, ""], [10, 0.9, 1, ""], [12, 0.9, 1, sampling.LIMIT]]
    assert sampling.stop_at(limited, "transfer", 0.5, SETTINGS) == (12, sampling.LIMIT)


def test_checked_stops_on_the_error_at_the_last_round_s_points():
    fixed = [(320, 0.36), (320, 23.04), (80, 2.88), (5, 0.36)]
    settings = dict(SETTINGS, score="checked")

    def decide_checked(arrival, rounds=1):
        return sampling.decide(flat(0.0), no_bias, SLEWS, LOADS, set(), "reference", rounds, settings, fixed, arrival)
    assert decide_checked(None).points and decide_checked(None).best is None
    assert decide_checked(0.5 - 1e-6).stop == sampling.BELOW
    assert not decide_checked(0.5 + 1e-6).stop
    assert not decide_checked(0.01, rounds=0).stop
    decision = decide_checked(0.9)
    assert len(decision.predicted) == len(decision.points) == 2
    assert decision.predicted[0][("rise", "delay")] == pytest.approx(100.0)
    with pytest.raises(sampling.SamplingError):
        decide_checked(float("nan"))


def measured_row(slew, load, rise_delay):
    def side(output_rise, delay):
        return SimpleNamespace(edge=SimpleNamespace(output_rise=output_rise),
                               values={"delay": delay, "transition": 50.0})
    return (plan.Point(slew, load), side(True, rise_delay), side(False, 40.0))


def test_arrival_share_by_hand():
    from exgp import fit
    points = [plan.Point(80, 2.88), plan.Point(320, 0.36)]
    predicted = [{("rise", "delay"): 42.0, ("rise", "transition"): 50.0, ("fall", "delay"): 40.0,
                  ("fall", "transition"): 50.0},
                 {("rise", "delay"): 100.0, ("rise", "transition"): 50.0, ("fall", "delay"): 40.0,
                  ("fall", "transition"): 51.0}]
    rows = [measured_row(80, 2.88, 40.0), measured_row(320, 0.36, 110.0)]
    # 42 against 40: 2 ps of a 2 ps bound; 100 against 110: 10 ps of 5.5 ps
    share = sampling.arrival_share(predicted, points, rows, fit.series_of, fit.bound)
    assert share == pytest.approx(10 / 5.5)
    assert sampling.arrival_share(predicted[::-1], points[::-1], rows, fit.series_of, fit.bound) == pytest.approx(
        10 / 5.5)
    with pytest.raises(sampling.SamplingError):
        sampling.arrival_share(predicted, points, rows[:1], fit.series_of, fit.bound)
    with pytest.raises(sampling.SamplingError):
        sampling.arrival_share([{}, {}], points, rows, fit.series_of, fit.bound)


def test_settings_of_a_corner_without_a_threshold_fail():
    config = {"sampling": dict(SETTINGS, score={"tt": "bias", "ff": "bias", "ss": "fixed"}, threshold={"tt": 0.4})}
    assert sampling.settings_of(config, "tt")["threshold"] == 0.4
    assert sampling.settings_of(config, "ss") is None
    with pytest.raises(sampling.SamplingError):
        sampling.settings_of(config, "ff")
    config["sampling"]["score"].pop("ss")
    with pytest.raises(sampling.SamplingError):
        sampling.settings_of(config, "ss")


def project():
    with open("configs/asap7.toml", "rb") as handle:
        return tomllib.load(handle)


def test_configuration_refuses_a_seed_that_leaves_no_round():
    config = project()
    config["sampling"]["reference_limit"] = 8
    with pytest.raises(config_module.ConfigError, match="no round"):
        config_module.check(config, "asap7.toml")
    config["sampling"]["reference_limit"] = 9
    config_module.check(config, "asap7.toml")


def test_configuration_refuses_a_corner_without_a_plan_or_a_loop_without_a_threshold():
    config = project()
    config["sampling"]["score"].pop("ss")
    with pytest.raises(config_module.ConfigError, match="names no plan for ss"):
        config_module.check(config, "asap7.toml")
    config = project()
    config["sampling"]["score"]["ff"] = "checked"
    with pytest.raises(config_module.ConfigError, match="no value for ff"):
        config_module.check(config, "asap7.toml")
    config["sampling"]["threshold"] = {"ff": 0.5}
    config_module.check(config, "asap7.toml")


def test_configuration_refuses_a_transfer_plan_over_the_transfer_limit():
    config = project()
    config["sampling"]["transfer_limit"] = 5
    with pytest.raises(config_module.ConfigError, match="transfer_limit"):
        config_module.check(config, "asap7.toml")


@pytest.mark.parametrize("key, value", [("threshold", {"nokit": 0.5}), ("threshold", {"tt": 0}),
                                        ("threshold", {"tt": "half"}), ("per_round", 0), ("seed", [[0, [-1]]]),
                                        ("score", {"tt": "spread"}), ("score", {})])
def test_configuration_refuses_a_garbled_sampling_key(key, value):
    config = project()
    config["sampling"][key] = value
    with pytest.raises(config_module.ConfigError):
        config_module.check(config, "asap7.toml")


# a process that dies in a round fails its cell only

def cell(name, kind):
    arc = SimpleNamespace(name=f"{name}/A/negative/only", pin="A")
    view = SimpleNamespace(flavour="R", index_1=SLEWS, index_2=LOADS)
    setup = SimpleNamespace(view=view, logic=SimpleNamespace(arcs=[arc]), caps={"A": {"capacitance": 0.6}})
    return name, setup, arc


class Pool:
    def map(self, function, jobs, chunksize=1):
        return [function(job) for job in jobs]


def test_a_process_that_dies_in_a_round_fails_its_cell_only(monkeypatch):
    cells = [cell("INVx2_ASAP7_75t_R", "inverter"), cell("NOR2x1_ASAP7_75t_R", "nor")]
    results, rows = {}, {}
    for name, setup, arc in cells:
        results[name] = characterise.CellResult(setup, {arc.name: "reference"},
                                                {arc.name: sampling.seed_points(SLEWS, LOADS, 20, 0.6, SETTINGS)})
        results[name].cpu = (1.0, 16)
        rows[name] = {arc.name: [(p, None, None) for p in results[name].plans[arc.name]]}
    dead = "NOR2x1_ASAP7_75t_R"

    def round_job(job):
        task = job[0]
        count = len(task[3][0])
        points = [] if count >= 12 else [plan.Point(SLEWS[count % 7], LOADS[(count // 7) % 7], "round")]
        return sampling.Decision(points, 1.0, "" if points else sampling.BELOW), 0.1, {}

    def measure_points(runner, setups, points_of, config, tag):
        more, failures, cpu = {}, {}, {}
        for name, setup in setups.items():
            arc = setup.logic.arcs[0]
            points = points_of(name, arc)
            cpu[name] = (0.5, 2 * len(points))
            if name == dead:
                edge = SimpleNamespace(slew=points[0].slew, load=points[0].load)
                failures[(name, arc.name)] = [SimpleNamespace(edge=edge, reason=f"{name} failed in round {tag}",
                                                              deck="deck", log="log")]
                more[name] = {arc.name: []}
            else:
                more[name] = {arc.name: [(p, None, None) for p in points]}
        return more, failures, cpu

    monkeypatch.setattr(characterise, "_round_job", round_job)
    monkeypatch.setattr(sampling, "arrival_share", lambda *arguments: 0.0)
    monkeypatch.setattr(flow, "measure_points", measure_points)
    fitted = [(name, arc) for name, _, arc in cells]
    config = {"holdout": {"bias_score": "disagreement"}, "model": {"restarts": 4}}
    kept = characterise.sample(SimpleNamespace(), Pool(), results, rows, fitted,
                               lambda name, arc, restarts: (name, arc.name, "reference", (rows[name][arc.name],)),
                               config, "tt", SETTINGS)
    assert [name for name, _ in kept] == ["INVx2_ASAP7_75t_R"]
    assert len(results["INVx2_ASAP7_75t_R"].plans["INVx2_ASAP7_75t_R/A/negative/only"]) == 12
    assert results["INVx2_ASAP7_75t_R"].loop["INVx2_ASAP7_75t_R/A/negative/only"]["stop"] == sampling.BELOW
    assert [miss[0] for miss in results[dead].misses] == [f"{dead}/A/negative/only/tt"]
    assert "failed in round round1" in results[dead].misses[0][1]
    assert results["INVx2_ASAP7_75t_R"].misses == []


# the score and threshold chosen on the choosing half and judged on the held-out half

def figure(half, fixed, by_key, fixed_cpu=10.0):
    item = {"half": half, "fixed plan": {"worst": fixed, "points": 23, "cpu": fixed_cpu}}
    for key, (share, spent) in by_key.items():
        item[key] = {"worst": share, "points": 10, "cpu": spent}
    return item


LOW, HIGH = ("bias", 0.5), ("bias", 1.0)


def test_a_loop_with_one_more_held_out_miss_is_refused_and_one_level_is_taken():
    from exgp import sampling_study as study
    level = [figure("held-out", 1.2, {LOW: (1.3, 5.0)}), figure("held-out", 0.5, {LOW: (0.9, 5.0)})]
    assert study.stands(level, LOW)
    more = [figure("held-out", 1.2, {LOW: (1.3, 5.0)}), figure("held-out", 0.5, {LOW: (1.01, 5.0)})]
    assert not study.stands(more, LOW)
    assert not study.stands(level, None)


def test_the_cheapest_loop_level_with_the_fixed_plan_is_chosen_in_both_orders():
    from exgp import sampling_study as study
    figures = [figure("choosing", 0.8, {LOW: (0.9, 8.0), HIGH: (0.95, 6.0), ("plan", 2.0): (1.05, 4.0)}),
               figure("choosing", 1.1, {LOW: (1.2, 8.0), HIGH: (1.3, 6.0), ("plan", 2.0): (1.4, 4.0)})]
    assert study.choose(figures, [LOW, HIGH, ("plan", 2.0)]) == HIGH
    assert study.choose(figures, [("plan", 2.0), HIGH, LOW]) == HIGH
    assert study.choose(list(reversed(figures)), [HIGH, LOW, ("plan", 2.0)]) == HIGH


def test_a_loop_that_costs_the_fixed_plan_s_cpu_or_more_is_not_chosen():
    from exgp import sampling_study as study
    level = [figure("choosing", 0.8, {LOW: (0.9, 10.0)})]
    assert study.choose(level, [LOW]) is None
    cheaper = [figure("choosing", 0.8, {LOW: (0.9, 9.99)})]
    assert study.choose(cheaper, [LOW]) == LOW
    worse = [figure("choosing", 0.8, {LOW: (1.1, 2.0)})]
    assert study.choose(worse, [LOW]) is None


def test_a_study_with_an_empty_half_fails():
    from exgp import sampling_study as study
    with pytest.raises(study.StudyError):
        study.choose([figure("held-out", 0.5, {LOW: (0.5, 1.0)})], [LOW])
    with pytest.raises(study.StudyError):
        study.stands([figure("choosing", 0.5, {LOW: (0.5, 1.0)})], LOW)


def test_round_fit_seconds_up_to_the_stop():
    from exgp import sampling_study as study
    history = [[8, 3.0, 1.5, ""], [10, 2.0, 1.0, ""], [12, 0.4, 0.5, "below the threshold"]]
    assert study.fit_seconds(history, 10) == pytest.approx(2.5)
    assert study.fit_seconds(history, 12) == pytest.approx(3.0)


def test_bias_form_keeps_a_grid_interval_from_every_point_run():
    def bias(slews, loads):
        # highest next to the point run, then far from it
        return np.where(np.isclose(slews, 240) & np.isclose(loads, 17.28), 5.0,
                        np.where(np.isclose(slews, 5) & np.isclose(loads, 0.36), 4.0, 0.0))
    points = decide(flat(0.0), run=[(320, 23.04)], bias=bias, score="bias").points
    assert (points[0].slew, points[0].load) == (5, 0.36)
    assert (240, 17.28) not in [(p.slew, p.load) for p in points]


def test_plan_form_takes_only_the_fixed_plan_s_points_not_run():
    fixed = [(320, 0.36), (320, 23.04), (80, 2.88)]

    def bias(slews, loads):
        return np.where(np.isclose(slews, 80), 3.0, 1.0)
    decision = sampling.decide(flat(0.0), bias, SLEWS, LOADS, {(320.0, 0.36)}, "reference", 1,
                               dict(SETTINGS, score="plan"), fixed)
    assert [(p.slew, p.load) for p in decision.points] == [(80, 2.88), (320, 23.04)]
    everything = {(float(s), float(c)) for s, c in fixed}
    assert sampling.decide(flat(0.0), bias, SLEWS, LOADS, everything, "reference", 1, dict(SETTINGS, score="plan"),
                           fixed).stop == sampling.EMPTY


def test_an_unknown_score_fails():
    with pytest.raises(sampling.SamplingError):
        sampling.scores(flat(1.0), no_bias, np.array([5.0]), np.array([0.36]), "spread")


def study_figures():
    """two arc states, one on each half, with the fixed plan and two candidates"""
    from exgp import sampling_study as study
    figures = []
    for arc, half in (("INVx2_ASAP7_75t_R/A/negative/only/tt", "choosing"),
                      ("NOR2x1_ASAP7_75t_R/A/negative/B0/tt", "held-out")):
        item = {"arc": arc, "cell": arc.split("/")[0], "flavour": "R", "half": half, "mode": "reference",
                "per_point": 0.5,
                study.FIXED: {"points": 23, "worst": 0.8, "text": "t", "cpu": 11.5, "flagged": False},
                ("bias", 0.5): {"points": 12, "worst": 0.9, "text": "t", "cpu": 8.0, "fit_cpu": 2.0, "stop": "s",
                                "mode": "reference"},
                ("plan", 0.5): {"points": 14, "worst": 1.2, "text": "t", "cpu": 9.0, "fit_cpu": 2.0, "stop": "s",
                                "mode": "reference"}}
        figures.append(item)
    return figures


def test_study_csv_reads_back_as_written(tmp_path):
    from exgp import sampling_study as study
    figures = study_figures()
    path = tmp_path / "sampling.asap7.tt.csv"
    study.write_csv(path, figures, [("bias", 0.5), ("plan", 0.5)])
    again, candidates = study.read_csv(path)
    assert candidates == [("bias", 0.5), ("plan", 0.5)]
    assert [item["arc"] for item in again] == [item["arc"] for item in figures]
    assert again[0][("bias", 0.5)]["points"] == 12 and again[0][study.FIXED]["flagged"] is False
    assert again[0]["per_point"] == pytest.approx(0.5)
    text = study.markdown("asap7", "tt", candidates, again, "fixed", "command")
    assert "Chosen on the choosing half: bias 0.5. On the held-out half it stands." in text


def test_study_csv_missing_garbled_or_short_fails(tmp_path):
    from exgp import sampling_study as study
    with pytest.raises(study.StudyError, match="No such file"):
        study.read_csv(tmp_path / "none.csv")
    path = tmp_path / "s.csv"
    study.write_csv(path, study_figures(), [("bias", 0.5), ("plan", 0.5)])
    lines = path.read_text().splitlines()
    for bad in (lines[1].replace(",23,", ",twenty,"), lines[1].replace("fixed plan", "spread 0.5"),
                lines[1].replace(",choosing,", ",both,"), lines[1][:-1] + "yes"):
        path.write_text("\n".join([lines[0], bad] + lines[2:]) + "\n")
        with pytest.raises(study.StudyError, match="line 2 is not a row"):
            study.read_csv(path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(study.StudyError, match="has no row of plan 0.5"):
        study.read_csv(path)
    path.write_text(lines[0] + "\n")
    with pytest.raises(study.StudyError, match="no arc state"):
        study.read_csv(path)


def test_nearest_candidate_of_a_score_in_both_orders():
    from exgp import sampling_study as study
    figures = [figure("choosing", 0.8, {("plan", 0.5): (1.1, 5.0), ("plan", 1.0): (0.9, 6.0),
                                        ("bias", 0.5): (0.9, 7.0)})]
    for order in (1, -1):
        candidates = [("plan", 0.5), ("plan", 1.0), ("bias", 0.5)][::order]
        assert study.nearest(figures, candidates, "plan") == ("plan", 1.0)
        assert study.nearest(figures, candidates, "checked") is None


def test_study_priors_read_only_where_a_flavour_transfers(tmp_path):
    config = project()
    setups = {name: SimpleNamespace(view=SimpleNamespace(flavour=flavour))
              for name, flavour in (("INVx2_ASAP7_75t_R", "R"), ("INVx2_ASAP7_75t_SL", "SL"))}
    assert characterise.study_priors(config, "ss", setups, str(tmp_path)) == ({}, {})
    with pytest.raises(flow.FlowError, match="tt.pickle"):
        characterise.study_priors(config, "ff", setups, str(tmp_path))
    characterise.save_models(str(tmp_path), "tt", {}, {"SL": 3.5})
    priors, taus = characterise.study_priors(config, "ff", setups, str(tmp_path))
    assert priors == {} and taus == {("SL", "tt"): 3.5}
