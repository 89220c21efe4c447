import os

import pytest

from conftest import make_header
from exgp.kit import Kit, KitError

CELL = "INVx2_ASAP7_75t_R"


def test_fake_kit_reads(fake_kit):
    view = fake_kit().cell(CELL)
    assert view.area == pytest.approx(0.02916)
    assert (view.index_1, view.index_2) == ([5.0, 20.0], [1.0, 4.0])
    assert view.pins == {"A": "input", "Y": "output"}
    assert view.header.vdd == 0.7 and view.header.temp == 25.0


def test_missing_header_field_is_named(fake_kit):
    kit = fake_kit(lambda text: text.replace("  slew_derate_from_library : 1;\n", ""))
    with pytest.raises(KitError, match="slew_derate_from_library missing") as caught:
        kit.cell(CELL)
    assert "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib" in str(caught.value)


def test_garbled_liberty_fails(fake_kit):
    kit = fake_kit(lambda text: text.replace('time_unit : "1ps";', 'time_unit : "1ps" {{ ;;'))
    with pytest.raises(KitError, match="does not parse"):
        kit.cell(CELL)


def test_garbled_cell_group_fails(fake_kit):
    kit = fake_kit(lambda text: text.replace('values ("3, 9", "5, 12");', 'values ("3, 9", "5, 12"'))
    with pytest.raises(KitError, match=f"cell {CELL} does not parse"):
        kit.cell(CELL)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        Kit("nokit", "tt")


@pytest.mark.parametrize("temperature", ["-40.1", "125.1"])
def test_temperature_past_range_refused(fake_kit, temperature):
    kit = fake_kit(lambda text: text.replace("temperature : 25;", f"temperature : {temperature};"))
    with pytest.raises(KitError, match=f"temperature {float(temperature)} C is outside -40 to 125 C"):
        kit.cell(CELL)


@pytest.mark.parametrize("temperature", ["-39.9", "124.9"])
def test_temperature_inside_range_accepted(fake_kit, temperature):
    kit = fake_kit(lambda text: text.replace("temperature : 25;", f"temperature : {temperature};"))
    assert kit.cell(CELL).header.temp == float(temperature)


def test_real_kit_inverter(real_kit):
    view = real_kit.cell(CELL)
    assert view.area == 0.05832
    assert view.index_1 == [5, 10, 20, 40, 80, 160, 320]
    assert view.index_2 == [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]
    assert view.header.vdd == 0.7
    assert view.header.pct("slew_upper_threshold_pct_rise") == 90


def test_missing_lef_is_named(fake_kit):
    kit = fake_kit()
    lef = kit.lef("R")
    os.remove(lef)
    with pytest.raises(KitError, match=f"{lef}: missing"):
        kit.cell(CELL)


def test_missing_model_card_is_named(fake_kit):
    kit = fake_kit()
    with pytest.raises(KitError, match="7nm_TT.pm: missing"):
        kit.model_card()


def test_missing_liberty_is_named(tmp_path):
    kit = Kit("asap7", "tt", flow_home=str(tmp_path), pdk_root=str(tmp_path))
    with pytest.raises(KitError, match="RVT_TT_nldm.*no Liberty file"):
        kit.cell(CELL)


def test_ramp_asap7_thresholds():
    assert make_header().ramp(20, "rise") == pytest.approx(25)


def test_ramp_other_thresholds():
    header = make_header(slew_lower_threshold_pct_rise="30", slew_upper_threshold_pct_rise="70",
                         slew_lower_threshold_pct_fall="20", slew_upper_threshold_pct_fall="80",
                         slew_derate_from_library="0.5")
    # rise: 20 ps * 0.5 / ((70 - 30) / 100) = 10 / 0.4 = 25 ps
    assert header.ramp(20, "rise") == pytest.approx(25)
    # fall: 20 ps * 0.5 / ((80 - 20) / 100) = 10 / 0.6 = 16.667 ps
    assert header.ramp(20, "fall") == pytest.approx(50 / 3)
