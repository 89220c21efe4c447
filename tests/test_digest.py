import shutil
from pathlib import Path

import pytest

from exgp import digest, startup
from exgp.kit import kits

REPORT = "reports/release.md"


def configurations():
    return {name: startup.load_config(f"configs/{name}.toml") for name in kits()}


@pytest.fixture(scope="module")
def found():
    return digest.dependencies(".", configurations())


def test_tree_matches_the_release_report(found):
    """a change to what the written libraries depend on lands only with a release run made on it"""
    recorded = digest.read_block(Path(REPORT).read_text(), REPORT)
    problems = digest.differences(recorded, found)
    assert not problems, ("make lib and make release-check must run again on this tree, and reports/release.md and "
                          "the release libraries be committed: " + "; ".join(problems))


def test_dependencies_hold_each_part(found):
    assert "exgp/decks/cell.sp" in found and "exgp/characterise.py" in found and "configs/asap7.toml" in found
    assert "configs/kits/sky130hd.toml" in found and "pyproject.toml" in found and "ngspice version line" in found
    assert "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_SL.sp" in found
    assert {f"models {kit} {corner}" for kit in ("asap7", "sky130hd") for corner in ("tt", "ff", "ss")} <= set(found)
    assert not any("__pycache__" in name or name.startswith("tests/") for name in found)


@pytest.fixture
def tree(tmp_path):
    for folder in ("exgp", "configs"):
        shutil.copytree(folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy("pyproject.toml", tmp_path)
    return tmp_path


@pytest.mark.parametrize("name", ["exgp/decks/cell.sp", "configs/asap7.toml"])
def test_one_changed_byte_is_named(tree, found, name):
    path = tree / name
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0x01
    path.write_bytes(bytes(data))
    changed = digest.dependencies(str(tree), configurations())
    assert digest.differences(found, changed) == [f"{name} changed"]


def test_new_and_gone_in_both_orders():
    one, two = {"a": "0" * 64, "b": "1" * 64}, {"b": "1" * 64, "c": "2" * 64}
    assert digest.differences(one, two) == ["c is new", "a is gone"]
    assert digest.differences(two, one) == ["a is new", "c is gone"]
    assert digest.differences(one, dict(one, b="3" * 64)) == ["b changed"]


def test_block_reads_back():
    found = {"exgp/kit.py": "a" * 64, "$PDK_ROOT/asap7/x.sp": "b" * 64, "ngspice version line": "c" * 64}
    text = "# Release\n\nsome text\n\n" + digest.block(found) + "\n## Later\n"
    assert digest.read_block(text, "report") == found


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("## Digest", "## Other"), "no digest section"),
    (lambda text: text.replace("a" * 64 + "  exgp", "a" * 63 + "  exgp"), "line 3 does not read"),
    (lambda text: text.replace("b" * 64, "d" * 64), "the total does not match"),
    (lambda text: text.replace("total\n", "total\n" + "a" * 64 + "  exgp/kit.py\n"), "twice"),
    (lambda text: text.replace("  total\n", "  sum\n"), "the total does not match"),
])
def test_garbled_block_fails(change, message):
    found = {"exgp/kit.py": "a" * 64, "$PDK_ROOT/asap7/x.sp": "b" * 64}
    with pytest.raises(digest.DigestError, match=message):
        digest.read_block(change(digest.block(found)), "report")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(digest.DigestError, match="ngspice -v"):
        digest.ngspice_version()


def test_missing_package_file_fails(tmp_path):
    with pytest.raises(digest.DigestError, match="cannot read"):
        digest.dependencies(str(tmp_path), {})
