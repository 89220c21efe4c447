import csv
import os
import shutil
import signal
import subprocess
import sys

import pytest

from conftest import CASES
from exgp import flow, logic, plan, spice
from exgp.spice import Circuit, Edge

INVERTER = "INVx2_ASAP7_75t_R"


@pytest.fixture(scope="module")
def inverter(real_kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("inverter")
    setups = flow.prepare(real_kit, [INVERTER], str(build))
    return setups[INVERTER], str(build)


def edge(key="p.0.r", slew=20.0, load=1.44):
    return Edge(key, "A", {}, True, False, slew, load, 200.0, 0.5)


def test_point_key_follows_every_input(real_kit, inverter, tmp_path):
    setup, _ = inverter
    runner = real_kit.runner(str(tmp_path), workers=1)
    item = spice.transient_round("arc", setup.circuit, setup.view.header, [edge()], "arc")
    (_, text), circuit = item.points[0], item.circuit
    key = runner.point_key(circuit, text)

    # one character of the point, the circuit, the .spiceinit or the version line
    assert runner.point_key(circuit, text.replace("cload=1.44f", "cload=1.45f")) != key
    assert runner.point_key(circuit.replace(".temp 25", ".temp 26"), text) != key
    runner.spiceinit += " "
    assert runner.point_key(circuit, text) != key
    runner.spiceinit = runner.spiceinit[:-1]
    runner.version += "x"
    runner.inlined.clear()
    assert runner.point_key(circuit, text) != key
    runner.version = runner.version[:-1]
    assert runner.point_key(circuit, text) == key


def test_point_key_follows_the_model_card(real_kit, inverter, tmp_path):
    setup, _ = inverter
    card = tmp_path / "card.pm"
    original = open(real_kit.model_card()).read()
    card.write_text(original)
    changed = setup.circuit.__class__(**{**setup.circuit.__dict__, "models": str(card)})
    runner = real_kit.runner(str(tmp_path), workers=1)
    item = spice.transient_round("arc", changed, setup.view.header, [edge()], "arc")
    key = runner.point_key(item.circuit, item.points[0][1])
    card.write_text(original.replace("u0      = 0.0283", "u0      = 0.0284", 1))
    runner.inlined.clear()
    assert runner.point_key(item.circuit, item.points[0][1]) != key


def test_point_key_stays_when_a_point_is_added(real_kit, inverter, tmp_path):
    setup, _ = inverter
    runner = real_kit.runner(str(tmp_path), workers=1)
    alone = spice.transient_round("arc", setup.circuit, setup.view.header, [edge()], "arc")
    more = spice.transient_round("arc", setup.circuit, setup.view.header, [edge("p.9.r", 80, 2.88), edge()], "arc")
    assert runner.point_key(alone.circuit, alone.points[0][1]) == runner.point_key(more.circuit, more.points[1][1])


def kinds(setup):
    header = setup.view.header
    return [spice.truth_round(setup.circuit, logic.vectors(setup.circuit.inputs), "truth"),
            spice.transient_round("pincap", setup.circuit, header, [edge("c.r")], "pincap"),
            spice.transient_round("arc", setup.circuit, header, [edge()], "arc")]


def test_cached_point_equals_a_fresh_run(real_kit, inverter, tmp_path):
    setup, _ = inverter
    fresh = real_kit.runner(str(tmp_path), workers=2, corner="tt")
    first = fresh.rounds(kinds(setup))
    fresh.close()
    again = real_kit.runner(str(tmp_path), workers=2, corner="tt")
    second = again.rounds(kinds(setup))
    assert again.points_run == 0 and again.points_reused == sum(len(item.points) for item in second)
    assert not again.started
    assert again.summary().startswith("0 ngspice processes, 0 points run, 4 reused from the cache")
    assert "1 cells with every round done (1 from the cache alone), 0 failed" in again.summary()
    for one, two in zip(first, second):
        assert not one.failure and one.results == two.results

    # and the same points in a batch deck of their own
    header = setup.view.header
    sessions = [spice.truth_session(setup.circuit, logic.vectors(setup.circuit.inputs), "truth"),
                spice.transient_session("pincap", setup.circuit, header, [edge("c.r")], "pincap"),
                spice.transient_session("arc", setup.circuit, header, [edge()], "arc")]
    again.run(sessions)
    assert sessions[0].results == first[0].results
    assert sessions[1].results == first[1].results and sessions[2].results == first[2].results


def test_damaged_entries_run_again(real_kit, inverter, tmp_path):
    setup, _ = inverter
    runner = real_kit.runner(str(tmp_path), workers=1, corner="tt")
    item = runner.rounds([spice.transient_round("arc", setup.circuit, setup.view.header, [edge()], "arc")])[0]
    runner.close()
    path = os.path.join(str(tmp_path), "cache", runner.point_key(item.circuit, item.points[0][1]) + ".point")
    text = open(path).read()

    # cut, a garbled CPU line, no end line, and one value of the result line edited in a well-formed entry
    result = next(line for line in text.splitlines() if line.startswith("EXGP point "))
    values = result.split()
    values[2] = f"{float(values[2]) * 1.01:.6e}"
    edited = text.replace(result, " ".join(values))
    assert spice.read_entry(path) is not None and edited != text
    for damaged in (text[:len(text) // 2], text.replace("EXGP_CPU", "EXGP_CPUX"), text.replace("EXGP_CACHE_END", ""),
                    edited):
        with open(path, "w") as handle:
            handle.write(damaged)
        again = real_kit.runner(str(tmp_path), workers=1, corner="tt")
        rerun = again.rounds([spice.transient_round("arc", setup.circuit, setup.view.header, [edge()], "arc")])[0]
        again.close()
        assert (again.points_run, again.points_reused, again.damaged) == (1, 0, [path])
        assert rerun.results == item.results
        assert open(path).read().endswith("EXGP_CACHE_END\n")


def test_entry_of_an_older_exgp_runs_again_without_a_line_each(real_kit, inverter, tmp_path, capsys):
    setup, _ = inverter
    runner = real_kit.runner(str(tmp_path), workers=1, corner="tt")
    item = runner.rounds([spice.transient_round("arc", setup.circuit, setup.view.header, [edge()], "arc")])[0]
    runner.close()
    path = os.path.join(str(tmp_path), "cache", runner.point_key(item.circuit, item.points[0][1]) + ".point")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:-2] + lines[-1:]) + "\n")
    capsys.readouterr()
    again = real_kit.runner(str(tmp_path), workers=1, corner="tt")
    rerun = again.rounds([spice.transient_round("arc", setup.circuit, setup.view.header, [edge()], "arc")])[0]
    again.close()
    assert (again.points_run, again.older, again.damaged) == (1, 1, [])
    assert "damaged" not in capsys.readouterr().err
    assert "1 entries of an older exgp without a digest run again" in again.summary()
    assert rerun.results == item.results and spice.read_entry(path) is not None


def test_entry_is_complete_or_absent(tmp_path):
    path = str(tmp_path / "entry.point")
    spice.write_entry(path, "EXGP point 1\n", 0.25)
    assert spice.read_entry(path) == ("EXGP point 1\n", 0.25)
    text = open(path).read()
    for changed in (text.replace("point 1", "point 2"), text.replace("0.250", "0.350"),
                    text.replace("EXGP_DIGEST ", "EXGP_DIGEST 0")):
        with open(path, "w") as handle:
            handle.write(changed)
        assert spice.read_entry(path) is None
    assert not [name for name in os.listdir(tmp_path) if name.endswith(".part")]
    assert spice.read_entry(str(tmp_path / "missing.point")) is None


def test_misbehaving_processes_fail_their_cells_only(tmp_path):
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    config = tmp_path / "config.toml"
    config.write_text(open("configs/asap7.toml").read().replace("workers = 0", "workers = 2"))
    cells = {"NAND3xp33_ASAP7_75t_R": "die", "NOR2x1_ASAP7_75t_R": "garble", "XOR2xp5_ASAP7_75t_R": "nomarker"}
    environment = {**os.environ, "PATH": f"{CASES / 'standin'}:{os.environ['PATH']}", "EXGP_REAL_NGSPICE": real,
                   "EXGP_STANDIN": ",".join(f"{cell}:{fault}" for cell, fault in cells.items())}
    done = subprocess.run([sys.executable, "-m", "exgp", "run", "--kit", "asap7", "--corner", "tt", "--config",
                           str(config), "--build", str(tmp_path / "build"), "--cells", INVERTER, *cells],
                          capture_output=True, text=True, env=environment, timeout=600)
    with open(tmp_path / "build" / "reports" / "misses.tt.csv") as handle:
        misses = {row["part"]: row["error"] for row in csv.DictReader(handle)}
    assert set(misses) == {f"{cell}/tt" for cell in cells}, done.stdout + done.stderr
    assert "ended with status 3" in misses["NAND3xp33_ASAP7_75t_R/tt"]
    assert "result line" in misses["NOR2x1_ASAP7_75t_R/tt"] or "parse" in misses["NOR2x1_ASAP7_75t_R/tt"]
    assert "ended" in misses["XOR2xp5_ASAP7_75t_R/tt"]
    for error in misses.values():
        assert "round truth" in error and "/run/" in error and ".log" in error
    library = open(tmp_path / "build" / "lib" / "tt" / "exgp_asap7sc7p5t_R_tt.lib").read()
    assert f"cell ({INVERTER})" in library and "NAND3xp33" not in library


def test_ctrl_c_names_what_was_finished(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(open("configs/asap7.toml").read().replace("workers = 0", "workers = 1"))
    # a shell without job control starts background commands with SIGINT ignored, and the child would inherit
    # that, so the run gets the default disposition as from a terminal
    run = subprocess.Popen([sys.executable, "-m", "exgp", "run", "--kit", "asap7", "--corner", "tt", "--config",
                            str(config), "--build", str(tmp_path / "build"), "--cells", INVERTER],
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    lines = []
    for line in run.stderr:
        lines.append(line)
        if " fo4 0: " in line:
            run.send_signal(signal.SIGINT)
            break
    out, rest = run.communicate(timeout=120)
    printed = "".join(lines) + rest
    assert run.returncode == 130
    assert "Traceback" not in printed
    assert printed.strip().splitlines()[-1].startswith("exgp: interrupted; finished rounds: INVx2_ASAP7_75t_R truth")
    left = subprocess.run(["pgrep", "-f", str(tmp_path)], capture_output=True, text=True).stdout.split()
    assert left == []
