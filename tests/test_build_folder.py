import os
import shutil
import stat
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from exgp import cli, corners, startup

ROOT = Path(__file__).parent.parent


@pytest.mark.parametrize("command", [["run"], ["check-pincap"], ["effort"], ["misses"], ["study"]])
@pytest.mark.parametrize("corner", ["xx", "TT"])
def test_unknown_corner_is_one_line_before_any_run(tmp_path, capsys, command, corner):
    code = cli.main(command + ["--kit", "asap7", "--corner", corner, "--build", str(tmp_path / "build")])
    printed = capsys.readouterr().err
    assert code == 1
    assert printed == f"exgp: corner '{corner}' is not a corner of kit asap7; its corners are tt, ff, ss\n"
    assert not (tmp_path / "build").exists()


def test_unknown_kit_is_one_line(tmp_path, capsys):
    assert cli.main(["run", "--kit", "nokit", "--corner", "tt", "--build", str(tmp_path / "build")]) == 1
    assert capsys.readouterr().err == "exgp: kit 'nokit' is not supported; the kits are asap7, sky130hd\n"


def test_build_folder_under_a_file(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    build = tmp_path / "file" / "build"
    code = cli.main(["run", "--kit", "asap7", "--corner", "tt", "--build", str(build), "--cells", "INVx2_ASAP7_75t_R"])
    printed = capsys.readouterr().err.splitlines()
    assert code == 1
    assert printed[-1] == f"exgp: the build folder {build} cannot be written (Not a directory); give a writable one " \
                          f"with --build"
    assert not any("Traceback" in line for line in printed)


def test_read_only_build_folder(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    build.chmod(stat.S_IRUSR | stat.S_IXUSR | stat.S_IRGRP | stat.S_IXGRP | stat.S_IROTH | stat.S_IXOTH)
    # root writes into a mode 555 folder unless it gives up the capability that overrides file modes
    prefix = ["setpriv", "--bounding-set", "-dac_override,-dac_read_search", "--"] if os.geteuid() == 0 else []
    done = subprocess.run(prefix + [sys.executable, "-m", "exgp", "run", "--kit", "asap7", "--corner", "tt", "--build",
                                    str(build), "--cells", "INVx2_ASAP7_75t_R"],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    build.chmod(stat.S_IRWXU)
    assert done.returncode == 1, done.stderr
    assert done.stderr == f"exgp: the build folder {build} cannot be written (Permission denied); give a writable " \
                          f"one with --build\n"
    assert os.listdir(build) == []


def test_second_command_refuses_while_the_first_holds_the_folder(tmp_path, capsys):
    build = tmp_path / "build"
    holder = subprocess.Popen([sys.executable, "-c", textwrap.dedent(f"""
        import sys
        from exgp import startup
        startup.claim({str(build)!r}, "run")
        print("held", flush=True)
        sys.stdin.read()
        """)], stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True, cwd=ROOT)
    try:
        assert holder.stdout.readline() == "held\n"
        code = cli.main(["run", "--kit", "asap7", "--corner", "tt", "--build", str(build), "--cells",
                         "INVx2_ASAP7_75t_R"])
        printed = capsys.readouterr().err.strip().splitlines()[-1]
        assert code == 1
        assert printed.startswith(f"exgp: the build folder {build} is held by process {holder.pid} running exgp run "
                                  f"since ")
        assert cli.main(["misses", "--kit", "asap7", "--corner", "tt", "--build", str(build)]) == 1
    finally:
        holder.stdin.close()
        holder.wait(timeout=30)

    # the lock goes with its process
    assert startup.claim(str(build), "test") == str(build)
    startup.release()


def test_help_texts():
    def text(command):
        return subprocess.run([sys.executable, "-m", "exgp", command, "--help"], capture_output=True, text=True,
                              cwd=ROOT).stdout
    effort = text("effort")
    assert "\nLogical effort g, parasitic delay p and tau" in effort
    misses = text("misses")
    assert "PDK_ROOT" not in misses and "ngspice" not in misses
    run = " ".join(text("run").split())
    assert "A run with --cells replaces those cells" in run and "keeps the other cells of earlier runs" in run
    assert "replaces the libraries, reports and models of the corner" in run


def run_report(path, corner):
    path.write_text('{"ngspice_cpu_seconds": 12.5, "points_run": 4, "points_reused": 6, "cells": {"INVx2_ASAP7_75t_R": '
                    '{"arc_states": 1, "fit_points": {"a": 23}, "holdout_points": {"a": 8}}}, "arc_state_modes": {}, '
                    '"ngspice_cpu_seconds_by_flavour": {}}')


def test_corners_without_signoff_report(tmp_path):
    (tmp_path / "reports").mkdir()
    run_report(tmp_path / "reports" / "run.tt.json", "tt")
    (tmp_path / "reports" / "holdout.tt.csv").write_text(
        "flavour,cell,arc,role,slew_ps,load_ff,edge,quantity,ngspice_ps,model_ps,table_ps,model_share,table_share\n"
        "R,INVx2_ASAP7_75t_R,INVx2_ASAP7_75t_R/A/negative/only,gate,20,1,rise,delay,10,10,10,0.2,0.3\n")
    text = corners.markdown(["tt"], str(tmp_path), str(tmp_path / "absent.json"), "made-up")
    assert "is not there, so the kit median is not given" in text
    assert "| tt | 12 | 10 | 1 | 23.0 (23 to 23) | 8.0 (8 to 8) |\n" in text

    # a report that is there must read
    garbled = tmp_path / "report.json"
    garbled.write_text("{")
    with pytest.raises(corners.CornersError, match="cannot read"):
        corners.markdown(["tt"], str(tmp_path), str(garbled), "made-up")


def test_missing_extraction_stops_before_any_ngspice_run(tmp_path, monkeypatch, capsys):
    config = str(ROOT / "configs" / "sky130hd.toml")
    # the configuration's [sample] limits are read from the current folder, as every relative path is
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "sky130hd-ci.limits.toml", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    code = cli.main(["run", "--kit", "sky130hd", "--corner", "tt", "--config", config, "--build", "build/sky130hd",
                     "--cells", "inv_2"])
    printed = capsys.readouterr().err.strip().splitlines()
    assert code == 1
    assert printed[-1] == ("exgp: build/extracted/sky130_fd_sc_hd__inv_2.spice: missing; write it with "
                           "`signoff extract signoff/sky130hd.toml` from the repository root")
    assert not (tmp_path / "build" / "sky130hd" / "run").exists()
    assert not (tmp_path / "build" / "sky130hd" / "cache").exists() or not os.listdir(
        tmp_path / "build" / "sky130hd" / "cache")


def test_kit_of_the_configuration_must_be_the_kit_asked_for(tmp_path, capsys):
    code = cli.main(["run", "--kit", "sky130hd", "--corner", "tt", "--config", str(ROOT / "configs" / "asap7.toml"),
                     "--build", str(tmp_path / "build")])
    assert code == 1
    assert "--kit sky130hd is not the kit of" in capsys.readouterr().err
