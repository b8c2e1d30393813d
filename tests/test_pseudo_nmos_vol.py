from pathlib import Path

import numpy
import pytest

from studies import load_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pseudo_nmos_vol"

study = load_study("pseudo_nmos_vol")
StudyError = study.StudyError
NMOS, PMOS = study.drawn_devices((ROOT / "cells" / "pnor8_sl.cdl").read_text())
# the fixtures hold the first five rows of real sweeps, 0 to 20 mV
FIXTURE_VDD = 0.02


# EXPRESSION
# VDD = 1.2, V_Tn = V_Tp = 0.4, k_n = 400e-6, k_p = 50e-6, V_DSATp = 0.5.
# Load current: 50e-6 * 0.5 * (1.2 - 0.4 - 0.25) = 13.75e-6 A.
# One input high, approximate: 13.75e-6 / (400e-6 * 0.8) = 0.04296875 V.
# Full: V_OL^2/2 - 0.8 V_OL + 13.75e-6 / 400e-6 = 0, so V_OL = 0.8 - sqrt(0.64 - 0.06875)
#   = 0.8 - sqrt(0.57125) = 0.8 - 0.7558108 = 0.0441892 V.
# Eight high, k of 3200e-6: approximate 0.04296875 / 8 = 0.00537109 V, full 0.8 - sqrt(0.64 - 0.00859375)
#   = 0.8 - 0.7946108 = 0.0053892 V.
# With k_n and k_p swapped, the load gives 400e-6 * 0.5 * 0.55 = 110e-6 A, the approximate form
# 110e-6 / (50e-6 * 0.8) = 2.75 V, above VDD, and the full form has no root (0.64 - 4.4 < 0).
HAND = dict(vdd=1.2, vt_n=0.4, k_n=400e-6, vt_p=0.4, k_p=50e-6, vdsat_p=0.5)


def test_load_current_by_hand():
    assert study.load_current(1.2, 0.4, 50e-6, 0.5) == pytest.approx(13.75e-6, rel=1e-9)


@pytest.mark.parametrize("inputs, approximate, full", [(1, 0.04296875, 0.0441892), (8, 0.00537109, 0.0053892)])
def test_vol_by_hand(inputs, approximate, full):
    assert study.approximate_vol(**HAND, inputs=inputs) == pytest.approx(approximate, rel=1e-5)
    assert study.full_vol(**HAND, inputs=inputs) == pytest.approx(full, rel=1e-5)


def test_swapped_k_gives_another_result():
    swapped = dict(HAND, k_n=HAND["k_p"], k_p=HAND["k_n"])
    assert study.approximate_vol(**swapped) == pytest.approx(2.75, rel=1e-9)
    with pytest.raises(StudyError, match="no real V_OL"):
        study.full_vol(**swapped)


# EXTRACTION
# Sweeps drawn from the unified model, I_D = k V_min (V_GT - V_min/2) with V_min the least of V_GT,
# V_DS and V_DSAT, on the study's own grid at tt.

def unified(overdrive, vds, k, vdsat):
    overdrive = numpy.maximum(overdrive, 0.0)
    least = numpy.minimum(numpy.minimum(overdrive, vds), vdsat)
    return k * least * (overdrive - least / 2)


def synthetic_sweeps(vdd, vt, k, vdsat, ceiling_factor=1.0):
    bias = numpy.arange(round(vdd / study.SWEEP_STEP) + 1) * study.SWEEP_STEP
    linear = unified(bias - vt, study.LINEAR_VDS, k, vdsat)
    output = unified(vdd - vt, bias, k, vdsat) * ceiling_factor
    return (bias, linear), (bias, output)


@pytest.mark.parametrize("vt, k, vdsat", [(0.45, 600e-6, 0.40), (0.40, 80e-6, 0.55)])
def test_extraction_recovers_the_unified_model(vt, k, vdsat):
    linear, output = synthetic_sweeps(1.2, vt, k, vdsat)
    found = study.extract(linear, output, 1.2, "synthetic")
    assert found.vt == pytest.approx(vt, rel=1e-6)
    assert found.k == pytest.approx(k, rel=1e-6)
    assert found.vdsat == pytest.approx(vdsat, rel=1e-6)
    assert not found.long_channel


def test_a_current_above_the_long_channel_ceiling_is_flagged():
    # V_DSAT past V_GT is pinch-off; 1% more current at VDD puts I_Dsat above k V_GT^2 / 2
    linear, output = synthetic_sweeps(1.2, 0.6, 500e-6, 0.9, ceiling_factor=1.01)
    found = study.extract(linear, output, 1.2, "synthetic")
    assert found.long_channel
    assert found.vdsat == pytest.approx(0.6, rel=1e-6)
    assert study.ceiling_excess(found, 1.2) == pytest.approx(0.01, rel=1e-6)


def test_no_current_at_full_drive_is_not_physical():
    linear, output = synthetic_sweeps(1.2, 0.45, 600e-6, 0.4)
    output = (output[0], output[1] * 0)
    with pytest.raises(StudyError, match="sg13_lv_nmos at tt: drain current .* not positive"):
        study.extract(linear, output, 1.2, "sg13_lv_nmos at tt")


# SWEEP OUTPUT

def test_an_nmos_and_a_pmos_sweep_are_read_as_magnitudes():
    bias, current = study.read_sweep(CASES / "linear.txt", 5, FIXTURE_VDD, +1, "nmos")
    assert list(bias) == pytest.approx([0, 0.005, 0.01, 0.015, 0.02])
    assert current[-1] == pytest.approx(2.91780021e-12)
    bias, current = study.read_sweep(CASES / "linear_pmos.txt", 5, FIXTURE_VDD, -1, "pmos")
    assert list(bias) == pytest.approx([0, 0.005, 0.01, 0.015, 0.02])
    assert current[-1] == pytest.approx(2.44863181e-12)


@pytest.mark.parametrize("name, message", [
    ("linear_garbled.txt", r"line 4 is garbled: '1.00000000e-02  2.24094470e-1x'"),
    ("linear_short_row.txt", "line 4 is garbled"),
    ("linear_cut.txt", "has 3 rows and ngspice counted 5, the sweep has 5"),
])
def test_a_garbled_sweep_fails_naming_the_device(name, message):
    with pytest.raises(StudyError, match=rf"sg13_lv_nmos w=0.42u l=0.13u at tt: .*{message}"):
        study.read_sweep(CASES / name, 5, FIXTURE_VDD, +1, f"{NMOS.label} at tt")


def test_a_sweep_of_the_wrong_polarity_fails():
    with pytest.raises(StudyError, match="does not sweep 0 to 0.02 V"):
        study.read_sweep(CASES / "linear_pmos.txt", 5, FIXTURE_VDD, +1, "nmos")


def test_a_missing_figure_is_not_read_as_zero():
    with pytest.raises(StudyError, match="sg13_lv_pmos at ss: ngspice printed no output_points"):
        study.figure({"linear_points": 217.0}, "output_points", "sg13_lv_pmos at ss")


# RUNS
# run_deck is replaced by one that writes the given files and returns the given figures.

def fake_run_deck(files, figures):
    def run_deck(deck, netlists, folder, *corner):
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            (folder / name).write_text(text)
        return dict(figures)
    return run_deck


def wrdata(bias, current, polarity):
    rows = "".join(f"{polarity * v: .8e}  {i: .8e} \n" for v, i in zip(bias, current))
    return " v-sweep         i(Vd)          \n" + rows


def device_files(device, vt, k, vdsat):
    linear, output = synthetic_sweeps(1.2, vt, k, vdsat)
    return {"linear.txt": wrdata(*linear, device.polarity), "output.txt": wrdata(*output, device.polarity)}


POINTS = {"linear_points": 241.0, "output_points": 241.0}


def test_a_device_run_gives_its_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run_deck", fake_run_deck(device_files(PMOS, 0.4, 80e-6, 0.55), POINTS))
    what, corner, result, error = study.run(("pmos", "tt", tmp_path / "run", "", PMOS))
    assert error == ""
    assert result["parameters"].k == pytest.approx(80e-6, rel=1e-6)


def test_a_missing_sweep_file_fails_naming_the_device(tmp_path, monkeypatch):
    files = device_files(NMOS, 0.45, 600e-6, 0.4)
    del files["output.txt"]
    monkeypatch.setattr(study, "run_deck", fake_run_deck(files, POINTS))
    *_, error = study.run(("nmos", "tt", tmp_path / "run", "", NMOS))
    assert error == "sg13_lv_nmos w=0.42u l=0.13u at tt, V_DS sweep: sweep output output.txt is missing"


def test_a_missing_point_count_fails_naming_the_device(tmp_path, monkeypatch):
    figures = {"output_points": 241.0}
    monkeypatch.setattr(study, "run_deck", fake_run_deck(device_files(NMOS, 0.45, 600e-6, 0.4), figures))
    *_, error = study.run(("nmos", "tt", tmp_path / "run", "", NMOS))
    assert error == "sg13_lv_nmos w=0.42u l=0.13u at tt: ngspice printed no linear_points"


def test_a_missing_low_level_fails_naming_the_corner(tmp_path, monkeypatch):
    figures = {"vol_1": 0.043, "current_1": 23e-6, "current_8": 23e-6}
    monkeypatch.setattr(study, "run_deck", fake_run_deck({}, figures))
    *_, error = study.run(("cell", "ff_hot", tmp_path / "run", "", None))
    assert error == "pnor8_sl at ff_hot: ngspice printed no vol_8"


def test_a_negative_low_level_is_not_physical(tmp_path, monkeypatch):
    figures = {"vol_1": 0.043, "vol_8": -0.001, "current_1": 23e-6, "current_8": 23e-6}
    monkeypatch.setattr(study, "run_deck", fake_run_deck({}, figures))
    *_, error = study.run(("cell", "ss", tmp_path / "run", "", None))
    assert error.startswith("pnor8_sl at ss: with 8 input(s) high Z is -0.001 V")


# NETLISTS

def test_the_drawn_sizes_are_read_from_the_schematic():
    assert (NMOS.model, NMOS.width_um, NMOS.length_um) == ("sg13_lv_nmos", 0.42, 0.13)
    assert (PMOS.model, PMOS.width_um, PMOS.length_um) == ("sg13_lv_pmos", 0.30, 0.40)


def test_pull_downs_of_different_sizes_fail():
    text = (ROOT / "cells" / "pnor8_sl.cdl").read_text().replace(
        "MN5 Z A5 VSS VSS sg13_lv_nmos m=1 w=420.00n", "MN5 Z A5 VSS VSS sg13_lv_nmos m=1 w=840.00n")
    with pytest.raises(StudyError, match="MN0 to MN7 differ"):
        study.drawn_devices(text)


def test_ports_in_another_order_fail():
    good = ".subckt pnor8_sl A0 A1 A2 A3 A4 A5 A6 A7 SL Z VDD VSS\n.ends\n"
    study.check_ports(good, "pnor8_sl.spice")
    with pytest.raises(StudyError, match="has ports"):
        study.check_ports(good.replace("SL Z", "Z SL"), "pnor8_sl.spice")


# NGSPICE
# One device at tt, about half a second.

def test_the_load_sweeps_at_tt(tmp_path):
    what, corner, result, error = study.run(("pmos", "tt", tmp_path / "run", "", PMOS))
    assert error == ""
    found = result["parameters"]
    assert 0.2 < found.vt < 0.7
    assert 0 < found.vdsat < 1.2 - found.vt
    assert found.k * found.vdsat * (1.2 - found.vt - found.vdsat / 2) == pytest.approx(found.idsat, rel=1e-9)
