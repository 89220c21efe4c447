import json
import os
import pickle
from pathlib import Path

import pytest

from exgp import cli, records

BUILD = os.environ.get("EXGP_BUILD", "build")
PROJECT = Path("configs/asap7.toml")


def shared_cache(build):
    """the cache of the project's build, where there is one, so that points run there are not run again"""
    build.mkdir(parents=True, exist_ok=True)
    cache = Path(BUILD).resolve() / "cache"
    if cache.is_dir():
        (build / "cache").symlink_to(cache)


def configuration(tmp_path, cells, flavours, extra=""):
    text = PROJECT.read_text()
    for key, value in (("cells", cells), ("flavours", flavours)):
        line = next(line for line in text.splitlines() if line.startswith(f"{key} = "))
        text = text.replace(line, f"{key} = {json.dumps(value)}")
    path = tmp_path / "config.toml"
    path.write_text(text + extra)
    return path


def run(config, build, *more):
    return cli.main(["run", "--kit", "asap7", "--corner", "tt", "--config", str(config), "--build", str(build),
                     "--allow-missing", *more])


def library(build, flavour):
    return records.library_cells(records.library_path(str(build), flavour, "tt"))


def models(build):
    with open(build / "models" / "tt.pickle", "rb") as handle:
        return pickle.load(handle)


def test_run_of_one_cell_keeps_the_others(tmp_path, capsys):
    build = tmp_path / "build"
    shared_cache(build)
    config = configuration(tmp_path, ["INVx2", "NOR2x1"], ["R"])
    assert run(config, build) == 0
    assert library(build, "R") == ["INVx2_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R"]
    before = models(build)
    assert len(before["models"]) == 3
    capsys.readouterr()

    assert run(config, build, "--cells", "NOR2x1_ASAP7_75t_R") == 0
    printed = capsys.readouterr().out
    assert library(build, "R") == ["INVx2_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R"]
    assert "exgp_asap7sc7p5t_R_tt.lib: 1 written, 1 kept from earlier runs, 0 left out" in printed
    assert "a run of some cells: 1 replaced in the libraries and models of" in printed
    after = models(build)
    assert sorted(after["models"]) == sorted(before["models"]) and after["taus"] == before["taus"]
    report = json.loads((build / "reports" / "run.tt.json").read_text())
    assert report["written"] == ["INVx2_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R"]
    assert list(report["kept_cells"]) == ["INVx2_ASAP7_75t_R"] and report["run_cells"] == ["NOR2x1_ASAP7_75t_R"]
    assert set(report["cells"]) == {"INVx2_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R"}

    # a run of the configured cells again replaces the folder's libraries whole
    smaller = configuration(tmp_path, ["INVx2"], ["R"])
    assert run(smaller, build) == 0
    assert library(build, "R") == ["INVx2_ASAP7_75t_R"]
    assert sorted(os.listdir(build / "cells" / "tt")) == ["INVx2_ASAP7_75t_R.pickle"]


def test_a_library_of_an_older_exgp_is_not_shrunk(tmp_path, capsys):
    build = tmp_path / "build"
    folder = build / "lib" / "tt"
    folder.mkdir(parents=True)
    (folder / "exgp_asap7sc7p5t_R_tt.lib").write_text("library (x) {\n  cell (INVx2_ASAP7_75t_R) {\n  }\n}\n")
    config = configuration(tmp_path, ["INVx2", "NOR2x1"], ["R"])
    assert run(config, build, "--cells", "NOR2x1_ASAP7_75t_R") == 1
    assert "holds INVx2_ASAP7_75t_R, of which" in capsys.readouterr().err
    assert library(build, "R") == ["INVx2_ASAP7_75t_R"]


def test_transfer_of_cells_without_their_inverter(tmp_path, capsys):
    # L at TT transfers from R; the inverters of both flavours give the tau of the slew ratio
    build = tmp_path / "build"
    shared_cache(build)
    config = configuration(tmp_path, ["INVx2", "NOR2x1"], ["R", "L"],
                           '\n[[fallback]]\nname = "NOR2x1_ASAP7_75t_L/B/negative/A0/tt"\nerror = "made-up"\ncheck = "test"\n')
    # the configuration runs L at TT in reference mode since the held-out verdict; the transfer is put back here
    line = 'tt = {R = "reference", L = "reference", SL = "reference"}\n'
    text = config.read_text()
    assert line in text
    config.write_text(text.replace(line, 'tt = {R = "reference", L = {plan = "B", slew_axis = "unscaled", '
                                         'correction = "gain"}, SL = "reference"}\n'))
    assert run(config, build, "--cells", "NOR2x1") == 0
    printed = capsys.readouterr()
    assert "without the tau" not in printed.out + printed.err
    report = json.loads((build / "reports" / "run.tt.json").read_text())
    assert set(report["tau_ps"]) == {"R", "L"}
    # pin B of the L cell is a [[fallback]] entry, so pin A alone tries the transfer
    assert report["arc_state_modes"]["NOR2x1_ASAP7_75t_L/A/negative/B0"]["first"] == "transfer"
    assert library(build, "R") == ["NOR2x1_ASAP7_75t_R"]
    # every arc state of the L cell was fitted and gated, whatever its gate found
    assert set(report["cells"]["NOR2x1_ASAP7_75t_L"]["gate"]) == {
        "NOR2x1_ASAP7_75t_L/A/negative/B0/tt", "NOR2x1_ASAP7_75t_L/B/negative/A0/tt"}


def test_library_of_which_every_cell_is_left_out_is_removed(tmp_path, capsys):
    build = tmp_path / "build"
    stale = build / "lib" / "tt" / "exgp_asap7sc7p5t_R_tt.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (exgp_asap7sc7p5t_R_tt) {\n  cell (INVx2_ASAP7_75t_R) {\n  }\n}\n")
    config = configuration(tmp_path, ["INVx2"], ["R"], '\n[[omit]]\nname = "INVx2_ASAP7_75t_R"\n'
                                                       'error = "made-up error of 3 ps against 2 ps"\ncheck = "test"\n')
    assert run(config, build) == 0
    printed = capsys.readouterr().out
    assert not stale.exists()
    assert "exgp_asap7sc7p5t_R_tt.lib: removed, 1 left out" in printed
    report = json.loads((build / "reports" / "run.tt.json").read_text())
    assert report["written"] == [] and report["removed_libraries"] == ["exgp_asap7sc7p5t_R_tt.lib"]


@pytest.mark.parametrize("text", [b"not a pickle", pickle.dumps({"cell": "INVx2_ASAP7_75t_R"})])
def test_garbled_record_fails_before_any_run(tmp_path, capsys, text):
    build = tmp_path / "build"
    (build / "cells" / "tt").mkdir(parents=True)
    (build / "cells" / "tt" / "INVx2_ASAP7_75t_R.pickle").write_bytes(text)
    config = configuration(tmp_path, ["INVx2", "NOR2x1"], ["R"])
    assert run(config, build, "--cells", "NOR2x1_ASAP7_75t_R") == 1
    assert "INVx2_ASAP7_75t_R.pickle" in capsys.readouterr().err
    assert not (build / "run").exists()


def test_a_build_folder_serves_one_kit(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    (build / ".exgp.kit").write_text("sky130hd\n")
    config = configuration(tmp_path, ["INVx2"], ["R"])
    assert run(config, build) == 1
    assert capsys.readouterr().err.strip().endswith(
        f"the build folder {build} holds the runs of kit sky130hd; give kit asap7 a build folder of its own with --build")
    assert not (build / "run").exists()


def test_cells_kept_from_another_model_card_are_refused(tmp_path, capsys):
    build = tmp_path / "build"
    shared_cache(build)
    config = configuration(tmp_path, ["INVx2", "NOR2x1"], ["R"])
    assert run(config, build, "--cells", "INVx2_ASAP7_75t_R") == 0
    path = build / "cells" / "tt" / "INVx2_ASAP7_75t_R.pickle"
    record = pickle.loads(path.read_bytes())
    path.write_bytes(pickle.dumps(dict(record, card="0" * 64)))
    capsys.readouterr()
    assert run(config, build, "--cells", "NOR2x1_ASAP7_75t_R") == 1
    assert "INVx2_ASAP7_75t_R was characterised by an earlier run on another model card (000000000000" in \
        capsys.readouterr().err
    assert not (build / "cells" / "tt" / "NOR2x1_ASAP7_75t_R.pickle").exists()


def test_cells_kept_under_another_header_are_refused(tmp_path, capsys):
    from dataclasses import replace
    build = tmp_path / "build"
    shared_cache(build)
    config = configuration(tmp_path, ["INVx2", "NOR2x1"], ["R"])
    assert run(config, build, "--cells", "INVx2_ASAP7_75t_R") == 0
    path = build / "cells" / "tt" / "INVx2_ASAP7_75t_R.pickle"
    record = pickle.loads(path.read_bytes())
    header = replace(record["header"], fields=dict(record["header"].fields, nom_voltage="0.75"))
    path.write_bytes(pickle.dumps(dict(record, header=header)))
    capsys.readouterr()
    assert run(config, build, "--cells", "NOR2x1_ASAP7_75t_R") == 1
    assert "INVx2_ASAP7_75t_R was written by an earlier run under the header of" in capsys.readouterr().err
    assert not (build / "cells" / "tt" / "NOR2x1_ASAP7_75t_R.pickle").exists()


def test_a_run_of_the_configured_cells_replaces_records_of_an_older_exgp(tmp_path):
    build = tmp_path / "build"
    folder = build / "cells" / "tt"
    folder.mkdir(parents=True)
    (folder / "NOR2x1_ASAP7_75t_R.pickle").write_bytes(pickle.dumps({"cell": "NOR2x1_ASAP7_75t_R", "version": 1}))
    (folder / "sky130_fd_sc_hd__inv_2.pickle").write_bytes(b"another kit's")
    records.remove_others(str(build), "tt", "asap7", {"INVx2_ASAP7_75t_R"})
    assert sorted(os.listdir(folder)) == ["sky130_fd_sc_hd__inv_2.pickle"]
