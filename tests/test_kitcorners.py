import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kitcorners  # noqa: E402

# rs, head, ca and dw as {nominal+corner_factor*shift}, per res or cap corner
RES = {"nom": (300.0, 0.0, 1.0, 0.0), "high": (300.0, 60.0, 1.0, 0.1), "low": (300.0, -30.0, 1.0, -0.1)}
CAP = {"nom": (1e-15, 0.0, 0.0, 0.0), "high": (1e-15, 0.5e-15, 0.0, 0.0), "low": (1e-15, -0.2e-15, 0.0, 0.0)}


def fake_kit(root, res=RES, cap=CAP):
    folder = root / kitcorners.FOLDER
    folder.mkdir(parents=True)
    for level, (rs, rs_shift, head, head_shift) in res.items():
        (folder / f"parameters_res_{level}.spice").write_text(
            "* a kit's corner file\n"
            f".param sw_sky130_fd_pr__res_high_po_rs = {{{rs}+corner_factor*{rs_shift}}} + process_mc_factor*X\n"
            f".param sw_poly_head_res = {{{head}+corner_factor*{head_shift}}}\n")
    for level, (ca, ca_shift, dw, dw_shift) in cap.items():
        (folder / f"parameters_cap_{level}.spice").write_text(
            f".param sw_cap_mim_ca = {{{ca}+corner_factor*{ca_shift}}} + process_mc_factor*Y\n"
            f".param sw_cap_mim_dw = {{{dw}+corner_factor*{dw_shift}}}\n")
    return root


def test_known_corner_values(tmp_path):
    table = kitcorners.corner_values(fake_kit(tmp_path))
    assert table["tt"]["rs"] == pytest.approx(300.0)
    assert table["ss_cold"]["rs"] == pytest.approx(360.0)
    assert table["ff_hot"]["rs"] == pytest.approx(270.0)
    assert table["ss_cold"]["ca"] == pytest.approx(1.5e-15)
    assert table["ff_hot"]["ca"] == pytest.approx(0.8e-15)
    assert table["ss_cold"]["head"] == pytest.approx(1.1)


def test_report_ratio_and_centring(tmp_path):
    text = kitcorners.report(kitcorners.corner_values(fake_kit(tmp_path)), 10.0)
    # rs C: 360 x 1.5 against 270 x 0.8 gives 2.5, so the best centring leaves 1.5 / 3.5
    assert "rs_c_ratio_ss_cold_to_ff_hot = 2.5\n" in text
    assert "best_centred_error_pct = 42.9" in text
    ss_cold = next(line for line in text.splitlines() if line.startswith("ss_cold"))
    assert ss_cold.split()[-1] == "+80.00"
    ff_hot = next(line for line in text.splitlines() if line.startswith("ff_hot"))
    assert ff_hot.split()[-1] == "-28.00"


def test_ratio_follows_the_corners_not_their_order(tmp_path):
    # the slow corner's values swapped with the fast corner's give the inverse ratio
    res = {"nom": RES["nom"], "high": RES["low"], "low": RES["high"]}
    cap = {"nom": CAP["nom"], "high": CAP["low"], "low": CAP["high"]}
    text = kitcorners.report(kitcorners.corner_values(fake_kit(tmp_path, res, cap)), 10.0)
    assert "rs_c_ratio_ss_cold_to_ff_hot = 0.4\n" in text


def test_unit_capacitance_edge_term():
    values = {"ca": 2e-15, "dw": 0.5e-6}
    assert kitcorners.unit_capacitance(values, 10.0) == pytest.approx(2e-15 * 10.5 * 10.5)


def test_missing_file_fails(tmp_path):
    fake_kit(tmp_path)
    (tmp_path / kitcorners.FOLDER / "parameters_cap_low.spice").unlink()
    with pytest.raises(kitcorners.KitError, match="cannot read"):
        kitcorners.corner_values(tmp_path)


def test_missing_parameter_fails(tmp_path):
    fake_kit(tmp_path)
    path = tmp_path / kitcorners.FOLDER / "parameters_res_high.spice"
    path.write_text(".param sw_poly_head_res = {1.0+corner_factor*0.1}\n")
    with pytest.raises(kitcorners.KitError, match="has no"):
        kitcorners.corner_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    fake_kit(tmp_path)
    path = tmp_path / kitcorners.FOLDER / "parameters_cap_high.spice"
    path.write_text(".param sw_cap_mim_ca = {two+corner_factor*0.1}\n.param sw_cap_mim_dw = {0+corner_factor*0}\n")
    with pytest.raises(kitcorners.KitError, match="unreadable"):
        kitcorners.corner_values(tmp_path)


def test_command_without_kit_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcorners.py"), "--pdk-root", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "kitcorners:" in result.stderr
