from pathlib import Path

import pytest

from exgp import characterise, cli, startup
from exgp.kit import KitError, corners

ROWS = {
    "asap7:liberty:NAND3xp33_ASAP7_75t_R/tt/present": "cell_fall 2.9 ps against 2.6 ps allowed at 240 ps, 5.04 fF",
    "asap7:liberty:NOR2x1_ASAP7_75t_R/tt/present": "not characterised yet",
}
MISS = ("NAND3xp33_ASAP7_75t_R/A/negative/B1_C1/tt", "cell_fall 2.9 ps against 2.6 ps allowed at 240 ps, 5.04 fF",
        "signoff arcs")


def test_listed_miss_passes():
    assert startup.listing_problems([MISS], ["INVx2_ASAP7_75t_R"], ROWS, "asap7", "tt") == []


def test_unlisted_miss_fails():
    miss = ("INVx2_ASAP7_75t_R/A/negative/only/tt", "3.1 ps against 2 ps", "signoff arcs")
    problems = startup.listing_problems([miss], [], ROWS, "asap7", "tt")
    assert problems == ["INVx2_ASAP7_75t_R/A/negative/only/tt is left out with 3.1 ps against 2 ps (signoff arcs), "
                        "but asap7:liberty:INVx2_ASAP7_75t_R/tt/present is not in the pending list"]


def test_listed_without_its_error_fails():
    miss = (MISS[0], "cell_fall 3.0 ps against 2.6 ps allowed at 240 ps, 5.04 fF", MISS[2])
    problems = startup.listing_problems([miss], [], ROWS, "asap7", "tt")
    assert len(problems) == 1 and "does not give the measured error" in problems[0]


def test_written_cell_on_the_list_fails():
    problems = startup.listing_problems([], ["NOR2x1_ASAP7_75t_R"], ROWS, "asap7", "tt")
    assert problems == ["asap7:liberty:NOR2x1_ASAP7_75t_R/tt/present is in the pending list, but "
                        "NOR2x1_ASAP7_75t_R was written"]


def test_corner_left_out_whole_carries_the_errors_of_its_parts():
    miss = ("INVx2_ASAP7_75t_R/A/negative/only/ff", "3.1 ps against 2 ps", "exgp gate")
    rows = {"asap7:liberty:ff/present": "left out at FF: kit median over its bound; INVx2_ASAP7_75t_R 3.1 ps against 2 ps"}
    assert startup.listing_problems([miss], [], rows, "asap7", "ff") == []
    problems = startup.listing_problems([miss], [], {"asap7:liberty:ff/present": "left out at FF"}, "asap7", "ff")
    assert problems == ["asap7:liberty:ff/present does not give the measured error of "
                        "INVx2_ASAP7_75t_R/A/negative/only/ff: 3.1 ps against 2 ps"]
    # the row of another corner does not cover it
    problems = startup.listing_problems([miss], [], {"asap7:liberty:ss/present": rows["asap7:liberty:ff/present"]},
                                        "asap7", "ff")
    assert len(problems) == 1 and "asap7:liberty:INVx2_ASAP7_75t_R/ff/present is not in the pending list" in problems[0]


@pytest.mark.parametrize("text", ["exgp:holdout\n", "no key here at all\n"])
def test_garbled_pending_fails(text):
    with pytest.raises(KitError):
        startup.pending_rows(text)


def test_project_pending_and_omit_agree():
    with open("signoff/pending") as handle:
        rows = startup.pending_rows(handle.read())
    config = startup.load_config("configs/asap7.toml")
    omit = startup.omitted(config)
    for name, entry in omit.items():
        every = corners("asap7")
        for corner in [name.rsplit("/", 1)[1]] if name.rsplit("/", 1)[-1] in every else every:
            key = f"asap7:liberty:{name.split('/')[0]}/{corner}/present"
            assert key in rows and entry["error"] in rows[key]


def test_omitted_sample_cells_stand_under_the_ci_name():
    with open("signoff/pending") as handle:
        rows = startup.pending_rows(handle.read())
    config = startup.load_config("configs/asap7.toml")
    for name, entry in startup.omitted(config).items():
        if name.split("/")[0] not in config["sample"]["cells"]:
            continue
        every = corners("asap7")
        for corner in [name.rsplit("/", 1)[1]] if name.rsplit("/", 1)[-1] in every else every:
            key = f"asap7-ci:liberty:{name.split('/')[0]}/{corner}/present"
            assert key in rows and entry["error"] in rows[key]


def test_sample_cells_and_those_not_built_yet():
    config = {"run": {"kit": "asap7", "cells": ["INVx2", "XOR2xp5"], "flavours": ["R", "L"]},
              "sample": {"cells": ["INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_L"]}}
    listed, unbuilt = startup.sample_cells(config)
    assert listed == ["INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_L"]
    assert unbuilt == {"BUFx2_ASAP7_75t_R": ("not characterised yet",
                                             "exgp run --sample: [run] cells does not name BUFx2")}
    assert startup.sample_cells(config, ["XOR2xp5_ASAP7_75t_L"]) == (["XOR2xp5_ASAP7_75t_L"], {})
    with pytest.raises(KitError, match="XOR2xp5_ASAP7_75t_R is not a cell of \\[sample\\] cells"):
        startup.sample_cells(config, ["XOR2xp5"])


@pytest.mark.parametrize("text", ["", "{}", '{"pending_name": 7}', '{"pending_name": "asap7 ci"}'])
def test_garbled_pending_name_fails(tmp_path, text):
    path = tmp_path / "run.tt.json"
    path.write_text(text)
    with pytest.raises(KitError):
        startup.read_pending_name(str(path))


def test_pending_name_reads(tmp_path):
    path = tmp_path / "run.tt.json"
    path.write_text('{"pending_name": "asap7-ci", "written": []}')
    assert startup.read_pending_name(str(path)) == "asap7-ci"


@pytest.mark.parametrize("entry", [{"name": "INVx2_ASAP7_75t_R", "error": "3 ps"},
                                   {"name": "INVx2_ASAP7_75t_R", "check": "signoff arcs"},
                                   {"error": "3 ps", "check": "signoff arcs"}])
def test_omit_entry_needs_every_field(entry):
    with pytest.raises(KitError):
        startup.omitted({"omit": [entry]})


def test_misses_file_reads(tmp_path):
    path = tmp_path / "misses.csv"
    path.write_text("part,error,check\n" + ",".join(f'"{field}"' for field in MISS) + "\n")
    assert startup.read_misses(str(path)) == [MISS]


@pytest.mark.parametrize("text", ["", "part,error\n", "part,error,check\nINVx2_ASAP7_75t_R/tt,,exgp gate\n",
                                  "part,error,check\nINVx2_ASAP7_75t_R/tt,3 ps\n"])
def test_garbled_misses_file_fails(tmp_path, text):
    path = tmp_path / "misses.csv"
    path.write_text(text)
    with pytest.raises(KitError):
        startup.read_misses(str(path))


def test_missing_misses_file_fails(tmp_path):
    with pytest.raises(KitError):
        startup.read_misses(str(tmp_path / "misses.csv"))


@pytest.mark.parametrize("text", ["", "{}", '{"written": "INVx2_ASAP7_75t_R"}'])
def test_garbled_run_report_fails(tmp_path, text):
    path = tmp_path / "run.tt.json"
    path.write_text(text)
    with pytest.raises(KitError):
        startup.read_written(str(path))


# summary and exit status of a run

LISTED = ["INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "INVx2_ASAP7_75t_L", "NAND3xp33_ASAP7_75t_L"]
LEFT_OUT = ("NAND3xp33_ASAP7_75t_L/B/negative/A1_C1/tt", "cell_fall 2.9 ps against 2.6 ps allowed", "exgp gate")


def test_summary_per_library():
    lines, left_out = characterise.library_summary(LISTED, ["INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R",
                                                            "INVx2_ASAP7_75t_L"], [LEFT_OUT], "tt")
    assert lines == ["exgp_asap7sc7p5t_R_tt.lib: 2 written, 0 left out",
                     "exgp_asap7sc7p5t_L_tt.lib: 1 written, 1 left out",
                     "  NAND3xp33_ASAP7_75t_L left out: NAND3xp33_ASAP7_75t_L/B/negative/A1_C1/tt: cell_fall 2.9 ps "
                     "against 2.6 ps allowed (exgp gate)"]
    assert left_out == ["NAND3xp33_ASAP7_75t_L"]


def test_summary_of_a_library_not_written():
    lines, left_out = characterise.library_summary(LISTED[2:], [], [LEFT_OUT], "tt")
    assert lines[0] == "exgp_asap7sc7p5t_L_tt.lib: not written, 2 left out"
    assert left_out == ["INVx2_ASAP7_75t_L", "NAND3xp33_ASAP7_75t_L"]


def test_exit_status():
    assert characterise.exit_status(["NAND3xp33_ASAP7_75t_L"], False) == 1
    assert characterise.exit_status(["NAND3xp33_ASAP7_75t_L"], True) == 0
    assert characterise.exit_status([], False) == 0


@pytest.mark.parametrize("allow, status", [([], 1), (["--allow-missing"], 0)])
def test_run_with_a_cell_left_out(tmp_path, capsys, allow, status):
    # the omit entry leaves the one cell out before its first ngspice run
    text = Path("configs/asap7.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith("cells = "))
    path = tmp_path / "config.toml"
    path.write_text(text.replace(line, 'cells = ["INVx2_ASAP7_75t_R"]') + '\n[[omit]]\nname = "INVx2_ASAP7_75t_R"\n'
                    'error = "made-up error of 3 ps against 2 ps"\ncheck = "test"\n')
    build = tmp_path / "build"
    code = cli.main(["run", "--kit", "asap7", "--corner", "tt", "--config", str(path), "--build", str(build)] + allow)
    printed = capsys.readouterr()
    assert code == status
    assert ("exgp_asap7sc7p5t_R_tt.lib: not written, 1 left out\n  INVx2_ASAP7_75t_R left out: INVx2_ASAP7_75t_R/tt: "
            "made-up error of 3 ps against 2 ps (test)\n") in printed.out
    assert ("1 of 1 requested cells left out (INVx2_ASAP7_75t_R)" in printed.err) == (status == 1)
    assert startup.read_misses(str(build / "reports" / "misses.tt.csv")) == [
        ("INVx2_ASAP7_75t_R/tt", "made-up error of 3 ps against 2 ps", "test")]


def test_sample_cell_not_built_yet_is_left_out_under_the_ci_name(tmp_path, capsys, monkeypatch):
    from exgp import spice

    def no_session(*args, **kwargs):
        raise AssertionError("an ngspice session was started for a cell that is not characterised yet")
    monkeypatch.setattr(spice.Runner, "run", no_session)
    build = tmp_path / "build"
    code = cli.main(["run", "--kit", "asap7", "--corner", "tt", "--sample", "--cells", "BUFx2_ASAP7_75t_R",
                     "--build", str(build), "--allow-missing"])
    assert code == 0
    assert "BUFx2_ASAP7_75t_R left out: BUFx2_ASAP7_75t_R/tt: not characterised yet" in capsys.readouterr().out
    summary = str(build / "reports" / "run.tt.json")
    assert startup.read_pending_name(summary) == "asap7-ci"
    misses = startup.read_misses(str(build / "reports" / "misses.tt.csv"))
    assert misses == [("BUFx2_ASAP7_75t_R/tt", "not characterised yet",
                       "exgp run --sample: [run] cells does not name BUFx2")]
    rows = {"asap7-ci:liberty:BUFx2_ASAP7_75t_R/tt/present": "not characterised yet"}
    assert startup.listing_problems(misses, [], rows, "asap7-ci", "tt") == []
    assert startup.listing_problems(misses, [], {"asap7:liberty:BUFx2_ASAP7_75t_R/tt/present": "not characterised yet"},
                                    "asap7-ci", "tt")
    assert cli.main(["misses", "--kit", "asap7", "--corner", "tt", "--build", str(build)]) == 0


def test_sample_and_a_cell_outside_it_are_refused(tmp_path, capsys):
    assert cli.main(["run", "--kit", "asap7", "--corner", "tt", "--sample", "--cells", "AOI22xp5_ASAP7_75t_R",
                     "--build", str(tmp_path / "build")]) == 1
    assert "AOI22xp5_ASAP7_75t_R is not a cell of [sample] cells" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
