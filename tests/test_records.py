import numpy as np
import pytest

from quietring import records


def test_corner_library_as_the_sizing_decks_write_it():
    corner = records.Corner.parse("ss_cold ss 1.08 -20 wcs")
    lines = corner.library().splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2].endswith("cornerRES.lib res_wcs")
    assert lines[4:] == [".param vdd=1.08", ".temp -20", ".option seed=1"]


def test_corner_needs_five_fields():
    with pytest.raises(records.RecordError):
        records.Corner.parse("ss_cold ss 1.08 -20")


def test_view_label(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text("* jqr_vco assembled from ip/vco.sp\n"
                    "* views: jqr_isrc=schematic jqr_core=extracted jqr_restorer=schematic\n")
    assert records.view_label(path)[0] == "extracted core"
    path.write_text("* views: jqr_isrc=schematic jqr_core=schematic jqr_restorer=schematic\n")
    assert records.view_label(path)[0] == "schematic"
    path.write_text("* views: jqr_isrc=merged jqr_core=extracted jqr_restorer=extracted\n")
    assert records.view_label(path)[0] == ("drawn leaves: core and restorer extracted, source extracted "
                                           "with fingers merged")


def test_netlist_without_views_line(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(".include ip/vco.sp\n")
    with pytest.raises(records.RecordError, match="no views line"):
        records.view_label(path)


def test_missing_netlist_fails(tmp_path):
    status = records.main(["tuning", "--netlist", str(tmp_path / "none.sp"), "--corner", "tt tt 1.2 27 typ",
                           "--work", str(tmp_path / "work"), "--png", str(tmp_path / "a.png"),
                           "--csv", str(tmp_path / "a.csv")])
    assert status != 0
    assert not (tmp_path / "work").exists()


def test_envelope_keeps_extremes():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * 50 * time)
    centres, low, high = records.envelope(time, value, bins=10)
    assert len(centres) == 10
    assert np.all(high > 0.99) and np.all(low < -0.99)
