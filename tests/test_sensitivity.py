import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sensitivity", ROOT / "tools" / "sensitivity.py")
sensitivity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sensitivity)

CONSTANTS = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3,
             "res_high_po": 2.06e-2}


def header(tmp_path, models):
    path = tmp_path / "header.spice"
    path.write_text(f"* run at tt\n.include {models}\n")
    return path


def test_constants_come_from_the_kit_file(tmp_path):
    found = sensitivity.kit_constants(header(tmp_path, ROOT / "tests/cases/sensitivity/models_global.spice"))
    assert found == pytest.approx(CONSTANTS)


def test_a_missing_constant_fails(tmp_path):
    partial = tmp_path / "models_global.spice"
    partial.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.kit_constants(header(tmp_path, partial))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.kit_constants(header(tmp_path, tmp_path / "gone" / "models_global.spice"))


def test_sigma_follows_area_and_copies():
    large = sensitivity.sigma("nfet_01v8", 47, 0.8, 3, CONSTANTS)
    shape = (0.008 * 8 / 0.8 + 0.992) * (0.035 * 7 / 47 + 0.965) * (0.001 * 56 / 37.6 + 0.999)
    assert large == pytest.approx(3.356e-3 * shape / math.sqrt(47 * 0.8 * 3))
    assert sensitivity.sigma("nfet_01v8", 47, 0.8, 12, CONSTANTS) == pytest.approx(large / 2)
    assert sensitivity.sigma("pfet_01v8", 0.5, 0.15, 1, CONSTANTS) == pytest.approx(
        5.856e-3 / math.sqrt(0.075))
    assert sensitivity.sigma("nfet_01v8_lvt", 3, 0.15, 1, CONSTANTS) == pytest.approx(
        5.456e-3 / math.sqrt(0.45))
    assert sensitivity.sigma("res_high_po", 5.73, 10.2, 1, CONSTANTS) == pytest.approx(
        2.06e-2 / math.sqrt(5.73 * 10.2))


def test_a_raised_threshold_has_the_sign_of_the_device():
    assert sensitivity.alteration("x.m1", "nfet_01v8", True).endswith("[delvto] = 0.002")
    assert sensitivity.alteration("x.m1", "pfet_01v8", True).endswith("[delvto] = -0.002")
    assert sensitivity.alteration("x.m1", "pfet_01v8", False).endswith("[delvto] = 0")
    raised = sensitivity.alteration("x.r1", "res_high_po", True)
    restored = sensitivity.alteration("x.r1", "res_high_po", False)
    assert raised.endswith("= 1.01*@r.x.r1.rbody[resistance]")
    assert float(restored.split("= ")[1].split("*")[0]) == pytest.approx(1 / 1.01)


def test_devices_are_read_with_their_sizes(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt other a b\nXMA a b a a sky130_fd_pr__nfet_01v8 w=9 l=9\n.ends other\n"
                    ".subckt cell a b vss\nXM1 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3\n"
                    "+ mult=3\nXR1 a vss vss sky130_fd_pr__res_high_po w=2.85 l=10\n"
                    "XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n.ends cell\n")
    found = sensitivity.devices(cell, "cell")
    assert found == {"xm1": ("nfet_01v8", 4.0, 0.5, 3.0), "xr1": ("res_high_po", 2.85, 10.0, 1.0)}


def test_every_named_device_is_in_the_cells():
    chosen = sensitivity.targets()
    assert len({path for path, _, _ in chosen}) == len(chosen)
    assert any(path == "xdut.xbias.xmrep1" for path, _, _ in chosen)
