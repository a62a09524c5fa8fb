from quietring import model_record


def test_missing_netlist_exits_nonzero(tmp_path):
    arguments = ["codes", "--netlist", str(tmp_path / "absent.sp"), "--work", str(tmp_path),
                 "--corner", "tt tt 1.2 27 typ", "--setting", "0:0.6", "--rst", str(tmp_path / "out.rst")]
    assert model_record.main(arguments) == 2


def test_codes_without_a_setting_exits_nonzero(tmp_path):
    netlist = tmp_path / "top.sp"
    netlist.write_text("* views: jqr_core=extracted\n")
    arguments = ["codes", "--netlist", str(netlist), "--work", str(tmp_path), "--corner", "tt tt 1.2 27 typ",
                 "--rst", str(tmp_path / "out.rst")]
    assert model_record.main(arguments) == 2


def test_plot_of_a_record(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text("# phase-noise estimate of the model against offset, dBc/Hz; view: extracted core\n"
                      "# tt: 64.0000 MHz at code 3, VTUNE 0.6400 V\n"
                      "corner,offset_hz,stages_white,stages_flicker,restorer,source_thermal,source_flicker,total\n"
                      "tt,1e5,-98,-100,-146,-97,-105,-93\n"
                      "tt,1e6,-118,-125,-146,-118,-127,-114\n")
    model_record.plot_offsets(record, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000
