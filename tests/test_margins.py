import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import margins  # noqa: E402


def known(replace=()):
    text = (CASES / "margins_known.log").read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return text


# MARGINS FROM THE LOG

def test_known_answer():
    found = margins.read_margins(known(), 0)
    assert found[("top", "main_finger")] == pytest.approx(250, abs=0.01)
    assert found[("trip", "sink_cascode")] == pytest.approx(180, abs=0.01)
    assert found[("bottom", "output_cascode")] == pytest.approx(300, abs=0.01)
    assert found[("top", "replica_mirror_s0")] == pytest.approx(-100, abs=0.01)


def test_least_skips_triode_by_design():
    assert margins.least(margins.read_margins(known(), 0), 0) == pytest.approx((180, "trip", "sink_cascode"))


def test_least_in_earlier_device():
    text = known([("margin top main_finger -4.500000e-01", "margin top main_finger -3.000000e-01")])
    assert margins.least(margins.read_margins(text, 0), 0) == pytest.approx((100, "top", "main_finger"))


def test_least_in_later_device():
    text = known([("margin top main_finger -4.500000e-01", "margin top main_finger -3.000000e-01"),
                  ("margin trip sink_cascode 3.000000e-01", "margin trip sink_cascode 2.000000e-01")])
    assert margins.least(margins.read_margins(text, 0), 0) == pytest.approx((80, "trip", "sink_cascode"))


def test_devices_follow_the_range():
    low = margins.read_margins(known(), 1)
    high = margins.read_margins(known(), 0)
    assert ("top", "vbnc_replica_xmn4l") in low and ("top", "vbnc_replica_xmn4l") not in high
    assert ("top", "vbnc_replica_xmn4") in high and ("top", "vbnc_replica_xmn4") not in low


def test_missing_device_fails():
    text = known([("margin trip comparator_input 5.000000e-01 2.000000e-01\n", "")])
    with pytest.raises(ValueError, match="comparator_input"):
        margins.read_margins(text, 0)


def test_failed_parameter_fails():
    text = known([("margin top main_finger -4.500000e-01", f"margin top main_finger {margins.SENTINEL}")])
    with pytest.raises(ValueError, match="no device parameter"):
        margins.read_margins(text, 0)


def test_nan_parameter_fails():
    text = known([("margin top main_finger -4.500000e-01", "margin top main_finger nan")])
    with pytest.raises(ValueError, match="no device parameter"):
        margins.read_margins(text, 0)


def test_garbled_value_fails():
    text = known([("margin top main_finger -4.500000e-01", "margin top main_finger -4.5e-01x")])
    with pytest.raises(ValueError):
        margins.read_margins(text, 0)


# DECK

def test_deck_keeps_search_and_drops_sweep():
    deck = margins.margin_deck((CASES / "margins_run.sp").read_text(), 3)
    assert 'echo "code0 = ' in deck and "dc vout0" not in deck
    assert deck.rstrip().endswith(".end") and deck.count(".end\n") == 1
    assert deck.index('echo "code0 = ') < deck.index("* TOP") < deck.index("* TRIP") < deck.index(".param vdd=1.47\n.param range_5u=1.0\n.end")


def test_deck_takes_the_last_range():
    deck = margins.margin_deck((CASES / "margins_run.sp").read_text(), 3)
    assert "xbias.xmn4l." in deck and "xbias.xmn4." not in deck
    assert "xarray.xb0.xleg3_0." in deck


def test_deck_without_search_fails():
    text = (CASES / "margins_run.sp").read_text().replace('echo "code0 = $&code_value"\n', "")
    with pytest.raises(ValueError, match="no DC trim search"):
        margins.margin_deck(text, 3)


def test_top_leg():
    assert margins.top_leg(15) == 3
    assert margins.top_leg(16) == 4
    assert margins.top_leg(1) == 0
    with pytest.raises(ValueError):
        margins.top_leg(0)


def test_table_marks_devices_off_in_a_range():
    high = margins.read_margins(known(), 0)
    low = margins.read_margins(known([("margin top main_finger -4.500000e-01", "margin top main_finger -3.000000e-01")]), 1)
    text = margins.table([("20 uA", 0, high), ("5 uA", 1, low)]).splitlines()
    row = text.index("   * - main mirror finger XMAIN_0 (delivering, outputs at vdd - 0.5 V)")
    assert text[row + 1:row + 3] == ["     - 250", "     - 100"]
    row = text.index("   * - vbnc replica XMN4L (delivering, outputs at vdd - 0.5 V)")
    assert text[row + 1:row + 3] == ["     - off", "     - 300"]


def test_start_file_found_above_the_run(tmp_path):
    run = tmp_path / "out" / "spec" / "compliance" / "ss_cold"
    run.mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        margins.start_file_folder(run)
    (tmp_path / "out" / "spice").mkdir()
    (tmp_path / "out" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert margins.start_file_folder(run) == (tmp_path / "out" / "spice").resolve()
