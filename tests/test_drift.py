import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from quietring import drift

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drift"
CORNERS = ROOT / "tb" / "drift" / "drift.corners.toml"
TEMPERATURES = {"m20": -20, "0": 0, "27": 27, "45": 45, "65": 65, "85": 85}
SETTINGS = {"tt": (3, 0.645), "ss": (2, 0.712), "ff": (4, 0.598)}
CELLS = ("* The cells of bench drift\n* jqr_isrc, extracted by the project\n* jqr_core, extracted by Magic\n"
         "* jqr_restorer, extracted by Magic\n")


def write_run(folder, bench, name, lines, cells=CELLS):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / ("command.log" if bench == "tune" else "post.log")).write_text("\n".join(lines) + "\n")
    (run / "cells.spice").write_text(cells)


def frequency(process, temperature):
    """64 MHz at 27 C with a drift of -20 ppm/C at tt, -10 at ss and -30 at ff."""
    slope = {"tt": -20e-6, "ss": -10e-6, "ff": -30e-6}[process]
    return 64.0 * (1 + slope * (temperature - 27))


def records(tmp_path, garble=None, cells=CELLS):
    setting = tmp_path / "setting"
    for process, (code, tune) in SETTINGS.items():
        write_run(setting, "tune", f"{process}_27", [f"code = {code}", f"vtune_v = {tune:.4f}",
                                                     "f_setting_mhz = 64.0010"], cells)
    (tmp_path / "setting.log").write_text("")

    temperature = []
    for process, (code, tune) in SETTINGS.items():
        folder = tmp_path / process
        for suffix, degrees in TEMPERATURES.items():
            value = f"{frequency(process, degrees):.5f}"
            if garble == (process, suffix):
                value = "6x.1"
            write_run(folder, "drift", f"{process}_{suffix}_code_{code}_vtune_{tune}",
                      ["swing_pct = 100.7", f"f_mhz = {value}", "out_duty_pct = 50.9", "power_mw = 0.27",
                       "vring_v = 0.55"], cells)
        (tmp_path / f"{process}.log").write_text("")
        temperature += ["--temperature", str(tmp_path / f"{process}.log")]

    reference = tmp_path / "reference"
    for scale, megahertz in (("0.95", 63.0), ("1.05", 65.0)):
        write_run(reference, "drift", f"tt_27_code_3_vtune_0.645_iref_{scale}", [f"f_mhz = {megahertz}",
                                                                                 "vring_v = 0.55",
                                                                                 "power_mw = 0.27"], cells)
    (tmp_path / "reference.log").write_text("")
    return ["--corners", str(CORNERS), "--setting", str(tmp_path / "setting.log"), *temperature,
            "--reference", str(tmp_path / "reference.log"), "--rst", str(tmp_path / "drift.rst"),
            "--png", str(tmp_path / "drift.png")]


def test_good_records(tmp_path, capsys):
    assert drift.main(records(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "tt: code 3, 0.6450 V, 64.000 MHz at 27 C, -20.0 ppm/C" in printed
    assert "ff: code 4, 0.5980 V, 64.000 MHz at 27 C, -30.0 ppm/C" in printed
    assert "df/dI = 2.0000 MHz/uA" in printed
    page = " ".join((tmp_path / "drift.rst").read_text().split())
    assert "Written by ``python3 -m quietring.drift``" in page
    assert "drawn leaves: core and restorer extracted, source extracted with fingers merged" in page
    assert page.index("* - tt") < page.index("* - ss") < page.index("* - ff")
    assert (tmp_path / "drift.png").stat().st_size > 1000


def test_schematic_leaf_is_named(tmp_path):
    cells = CELLS.replace("jqr_isrc, extracted by the project", "jqr_isrc, schematic")
    assert drift.main(records(tmp_path, cells=cells)) == 0
    assert "jqr_isrc schematic" in " ".join((tmp_path / "drift.rst").read_text().split())


def test_garbled_frequency_fails(tmp_path):
    assert drift.main(records(tmp_path, garble=("ss", "45"))) != 0
    assert "ss_45_code_2_vtune_0.712: no steady clock" in (tmp_path / "drift.rst").read_text()


def test_missing_trim_temperature_fails(tmp_path, capsys):
    arguments = records(tmp_path)
    for run in (tmp_path / "ff" / "spec" / "drift").glob("ff_27_*"):
        shutil.rmtree(run)
    assert drift.main(arguments) != 0
    assert "ff: no frequency at 27 C" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    arguments = records(tmp_path)
    arguments[arguments.index("--reference") + 1] = str(tmp_path / "absent.log")
    assert drift.main(arguments) != 0


def test_one_reference_scale_fails(tmp_path, capsys):
    arguments = records(tmp_path)
    shutil.rmtree(next((tmp_path / "reference" / "spec" / "drift").glob("*iref_1.05")))
    assert drift.main(arguments) != 0
    assert "at least two are needed" in capsys.readouterr().err


def test_garbled_corners_file_fails(tmp_path):
    arguments = records(tmp_path)
    arguments[arguments.index("--corners") + 1] = str(CASES / "garbled.corners.toml")
    result = subprocess.run([sys.executable, "-m", "quietring.drift", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_no_input_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        drift.main([])
    assert stop.value.code != 0
