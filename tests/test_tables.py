import math

import numpy as np
import pytest

from dervish.tables import header, load, lookup_mos, lookup_npn

NPN = """nx,temp_c,ic_ma,vbe_v,ft_ghz
1,27,0.1,0.79,100
1,27,1,0.88,300
1,27,3,0.96,330
2,27,0.1,0.77,55
2,27,6,0.96,330
1,85,1,0.82,260
"""

# Leakage near VGS = 0 gives a gm/ID spike that the lookup must skip
MOS = """device,l_um,vgs_v,id_ua_per_um,gm_over_id,vth_v
sg13_hv_nmos,0.45,0.0,1e-5,900,0.6
sg13_hv_nmos,0.45,0.2,1e-4,20,0.6
sg13_hv_nmos,0.45,0.4,1e-2,28,0.6
sg13_hv_nmos,0.45,0.8,5,10,0.6
sg13_hv_nmos,0.45,1.2,40,4,0.6
sg13_lv_nmos,0.13,0.5,10,13,0.36
sg13_lv_nmos,0.13,0.7,60,7,0.36
"""


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "npn13g2_tt.csv").write_text(header("tt") + "\n" + NPN)
    (tmp_path / "mos_tt.csv").write_text(header("tt") + "\n" + MOS)
    return tmp_path


def test_load_skips_header_and_keeps_text_columns(folder):
    table = load("mos", "tt", folder)
    assert table["device"][0] == "sg13_hv_nmos"
    assert table["vgs_v"].dtype == float
    assert len(table["vgs_v"]) == 7


def test_npn_interpolates_in_log_current(folder):
    middle = math.sqrt(0.1 * 1.0)
    assert lookup_npn(1, middle, "ft_ghz", folder=folder) == pytest.approx(200)
    assert lookup_npn(1, 1.0, "vbe_v", folder=folder) == pytest.approx(0.88)
    assert lookup_npn(1, 1.0, "ft_ghz", temp_c=85, folder=folder) == pytest.approx(260)
    assert lookup_npn(2, np.array([0.1, 6.0]), "ft_ghz", folder=folder) == pytest.approx([55, 330])


def test_npn_refuses_extrapolation_and_unknown_nx(folder):
    with pytest.raises(ValueError):
        lookup_npn(1, 5.0, "ft_ghz", folder=folder)
    with pytest.raises(ValueError):
        lookup_npn(3, 1.0, "ft_ghz", folder=folder)


def test_mos_uses_the_inversion_branch(folder):
    assert lookup_mos("sg13_hv_nmos", 0.45, 10, "id_ua_per_um", folder=folder) == pytest.approx(5)
    assert lookup_mos("sg13_hv_nmos", 0.45, 7, "vgs_v", folder=folder) == pytest.approx(1.0)
    assert lookup_mos("sg13_lv_nmos", 0.13, 10, "vgs_v", folder=folder) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        lookup_mos("sg13_hv_nmos", 0.45, 100, "vgs_v", folder=folder)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        load("mos", "ss", tmp_path)
