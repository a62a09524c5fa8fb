import numpy as np
import pytest

from quietring.modelbench import SimulationError
from quietring.noise_split import split

NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
         "onoise_n.xsource.xmirror.nsg13_lv_pmos",
         "onoise_n.xsource.xmirror.nsg13_lv_pmos_idid",
         "onoise_n.xsource.xmirror.nsg13_lv_pmos_flicker",
         "onoise_n.xsource.xmirror.nsg13_lv_pmos_flicker",
         "onoise_n.xsource.xdegen1.nr1",
         "onoise_n.xsource.xdegen1.nr1_body",
         "onoise_n.xsource.xdegen2.nr1",
         "onoise_n.xsource.xdegen2.nr1_body",
         "onoise_n.xsource.xclamp.nsg13_lv_nmos"]


def test_groups_count_every_generator_once():
    values = np.sqrt(np.array([1e6, 0, 0, 99, 4, 1, 2, 99, 3, 99, 5, 7]) * 1e-24)
    groups = split(NAMES, values)
    assert groups["mirror channel"] == pytest.approx(4e-24)
    # two flicker generators under one name are both counted
    assert groups["mirror flicker"] == pytest.approx(3e-24)
    assert groups["degeneration resistors"] == pytest.approx(8e-24)
    # a device with no generator of its own counts as itself
    assert groups["other devices"] == pytest.approx(7e-24)
    assert sum(groups.values()) == pytest.approx(22e-24)


def test_no_generators():
    with pytest.raises(SimulationError):
        split(["frequency", "onoise_spectrum"], np.zeros(2))
