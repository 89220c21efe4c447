import os
import shutil
from pathlib import Path

import pytest

from exgp.kit import Header, Kit

CASES = Path(__file__).parent / "cases"


def make_header(**changes):
    fields = {
        "time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA", "capacitive_load_unit": "1,ff",
        "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW",
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "10", "slew_lower_threshold_pct_fall": "10",
        "slew_upper_threshold_pct_rise": "90", "slew_upper_threshold_pct_fall": "90",
        "slew_derate_from_library": "1",
        "nom_process": "1", "nom_temperature": "25", "nom_voltage": "0.7",
        "default_max_transition": "320", "default_fanout_load": "1", "default_output_pin_cap": "0",
        "default_operating_conditions": "PVT_0P7V_25C",
    }
    fields.update(changes)
    return Header("made-up.lib", fields, [("VDD", 0.7), ("VSS", 0.0)],
                  {"process": 1.0, "temperature": 25.0, "voltage": 0.7}, "PVT_0P7V_25C")


@pytest.fixture
def header():
    return make_header()


@pytest.fixture
def fake_kit(tmp_path):
    """a kit tree under tmp_path holding the made-up Liberty file, edited by the test, and LEF"""
    def build(edit=lambda text: text):
        platform = tmp_path / "flow" / "platforms" / "asap7"
        nldm = platform / "lib" / "NLDM"
        nldm.mkdir(parents=True, exist_ok=True)
        (platform / "lef").mkdir(exist_ok=True)
        liberty = nldm / "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib"
        liberty.write_text(edit((CASES / "fake_kit.lib").read_text()))
        shutil.copy(CASES / "fake_kit.lef", platform / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef")
        return Kit("asap7", "tt", flow_home=str(tmp_path / "flow"), pdk_root=str(tmp_path / "pdk"))
    return build


@pytest.fixture(scope="session")
def real_kit():
    return Kit("asap7", "tt", flow_home=os.environ["FLOW_HOME"], pdk_root=os.environ["PDK_ROOT"])
