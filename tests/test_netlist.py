import os
import re

import pytest

from exgp import netlist
from exgp.netlist import NetlistError

KIT_NETLIST = os.path.join(os.environ["PDK_ROOT"], "asap7", "netlist", "asap7sc7p5t_28_R.sp")


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="subcircuit NOPEx1_ASAP7_75t_R not found"):
        netlist.extract(KIT_NETLIST, "NOPEx1_ASAP7_75t_R")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.extract(str(tmp_path / "none.sp"), "INVx2_ASAP7_75t_R")


def test_inverter_extract():
    text = netlist.extract(KIT_NETLIST, "INVx2_ASAP7_75t_R")
    devices = [line for line in text.splitlines() if re.match(r"[MN]\S* .*nfin=", line)]
    assert len(devices) == 4
    assert all(line.startswith("N") for line in devices)
    assert not any(re.search(r"\sW=", line, re.I) for line in devices)
    subcircuits = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    assert subcircuits == ["PM_INVx2_ASAP7_75t_R%A", "PM_INVx2_ASAP7_75t_R%Y", "INVx2_ASAP7_75t_R"]
    assert netlist.ports(text, "INVx2_ASAP7_75t_R") == ["VSS", "VDD", "A", "Y"]
