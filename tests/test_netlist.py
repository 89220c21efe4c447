import re

import pytest

from exgp import netlist
from exgp.kit import Kit, KitError
from exgp.netlist import NetlistError


def test_unknown_cell_fails(real_kit):
    with pytest.raises(NetlistError, match="subcircuit NOPEx1_ASAP7_75t_R not found"):
        netlist.extract(real_kit, "NOPEx1_ASAP7_75t_R")


def test_missing_file_fails(tmp_path):
    kit = Kit("asap7", "tt", flow_home=str(tmp_path), pdk_root=str(tmp_path))
    with pytest.raises(KitError, match="asap7sc7p5t_28_R.sp: missing, looked for under PDK_ROOT="):
        netlist.extract(kit, "INVx2_ASAP7_75t_R")


def test_missing_extraction_names_its_command(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    kit = Kit("sky130hd", "tt")
    with pytest.raises(KitError, match=r"build/extracted/sky130_fd_sc_hd__inv_2.spice: missing; write it with "
                                       r"`signoff extract signoff/sky130hd.toml`"):
        netlist.extract(kit, "sky130_fd_sc_hd__inv_2")


def test_extracted_netlist_is_taken_as_it_is(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    body = (".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n"
            "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nCw0 A VGND 6.86e-17\n.ends\n")
    (tmp_path / "build" / "extracted" / "sky130_fd_sc_hd__inv_2.spice").write_text("* made-up\n" + body)
    text = netlist.extract(Kit("sky130hd", "tt"), "sky130_fd_sc_hd__inv_2")
    assert text == body
    assert netlist.ports(text, "sky130_fd_sc_hd__inv_2") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_inverter_extract(real_kit):
    text = netlist.extract(real_kit, "INVx2_ASAP7_75t_R")
    devices = [line for line in text.splitlines() if re.match(r"[MN]\S* .*nfin=", line)]
    assert len(devices) == 4
    assert all(line.startswith("N") for line in devices)
    assert not any(re.search(r"\sW=", line, re.I) for line in devices)
    subcircuits = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    assert subcircuits == ["PM_INVx2_ASAP7_75t_R%A", "PM_INVx2_ASAP7_75t_R%Y", "INVx2_ASAP7_75t_R"]
    assert netlist.ports(text, "INVx2_ASAP7_75t_R") == ["VSS", "VDD", "A", "Y"]
