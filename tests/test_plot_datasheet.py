import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT, write_wrdata

K_BOLTZMANN = 1.380649e-23

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


# run folders

def _folders(parent, names):
    for name in names:
        (parent / name).mkdir()
    return parent


def test_run_folder_takes_corner_with_conditions(tmp_path):
    bench = _folders(tmp_path, ["ss_cold_temp_27_vdd_1.2", "ss_cold_temp_27_vdd_1.2_sample_3", "ss_cold_hi",
                                "tt_temp_27_vdd_1.2"])
    assert plot.run_folder(bench, "ss_cold").name == "ss_cold_temp_27_vdd_1.2"
    assert plot.run_folder(bench, "tt").name == "tt_temp_27_vdd_1.2"


def test_run_folder_plain_corner(tmp_path):
    bench = _folders(tmp_path, ["tt", "ff_hot"])
    assert plot.run_folder(bench, "ff_hot").name == "ff_hot"


def test_run_folder_missing_or_twice(tmp_path):
    bench = _folders(tmp_path, ["tt", "tt_temp_27", "ss_cold_hi", "ff_hot_sample_1"])
    with pytest.raises(plot.MissingInput):
        plot.run_folder(bench, "ss_cold")
    with pytest.raises(plot.MissingInput):
        plot.run_folder(bench, "ff_hot")
    with pytest.raises(ValueError):
        plot.run_folder(bench, "tt")


# trim figures

TRIM = {"idd_code0_ma": 1.30, "idd_code4_ma": 1.32, "idd_mid_ma": 1.35, "idd_code12_ma": 1.38,
        "idd_code15_ma": 1.41, "code": 9, "idd_ma": 1.36, "trim_reached": 1}


def test_trim_points_in_code_order():
    points, code, reached = plot.trim_points(TRIM)
    assert list(points) == [0, 4, 8, 9, 12, 15]
    assert points[9] == 1.36 and points[8] == 1.35 and points[15] == 1.41
    assert (code, reached) == (9, 1)


def test_trim_points_from_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("".join(f"{name} = {value:g}\n" for name, value in {**TRIM, "code": 15}.items())
                   + "note: not a figure\n")
    points, code, _ = plot.trim_points(plot.read_printed(log), log)
    assert code == 15 and points[15] == 1.36


@pytest.mark.parametrize("change", [{"idd_code12_ma": None}, {"code": 7.5}, {"code": 16}, {"idd_ma": math.nan}])
def test_trim_points_bad(change):
    figures = {**TRIM, **change}
    figures = {name: value for name, value in figures.items() if value is not None}
    with pytest.raises((plot.MissingInput, ValueError)):
        plot.trim_points(figures)


# model file

HEADER = "code,pw_v,idd_model_ma,gain_model_db,nf_model_db\n"


def test_model_sorted_by_code(tmp_path):
    path = tmp_path / "model_idd.csv"
    path.write_text(HEADER + "4,0.125,1.33,28.5,5.6\n0,0.025,1.30,28.0,5.8\n15,0.4,1.41,29.0,5.4\n")
    model = plot.read_model(path)
    assert model["code"].tolist() == [0, 4, 15]
    assert model["idd_model_ma"].tolist() == [1.30, 1.33, 1.41]


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "code,pw_v,idd_model_ma\n0,0.025,1.3\n",
    HEADER + "0,0.025,abc,28,5\n",
    HEADER + "0,0.025,1.3,28\n",
    HEADER + "0,0.025,1.3,28,5\n0,0.025,1.3,28,5\n",
    HEADER + "16,0.425,1.5,28,5\n",
    HEADER + "2.5,0.08,1.3,28,5\n",
    HEADER + "0,0.025,inf,28,5\n",
])
def test_model_garbled(tmp_path, text):
    path = tmp_path / "model_idd.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot.read_model(path)


# rf curves

def _noise_raw(freq, density):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 2",
             f"No. Points: {len(freq)}", "Variables:", "\t0\tfrequency\tfrequency",
             "\t1\tinoise_spectrum\tvoltage-density", "Values:"]
    for number, (point, value) in enumerate(zip(freq, density)):
        lines += [f" {number}\t{point:.15e}", f"\t{value:.15e}", ""]
    return "\n".join(lines) + "\n"


def test_rf_known_curves(tmp_path):
    freq = [2.0e9, 2.5e9]
    write_wrdata(tmp_path / "rf_wide.dat", {"frequency": freq, "out_re": [5.0, 0.0], "out_im": [0.0, -0.5],
                                            "zin_re": [100.0, 25.0], "zin_im": [0.0, 0.0]})
    # twice the source's own noise: 3 dB
    density = math.sqrt(2 * 4 * K_BOLTZMANN * 290 * 50)
    (tmp_path / "rf_noise_wide.raw").write_text(_noise_raw(freq, [density, density]))
    rf = plot.read_rf(tmp_path)
    # v(out) over half of the 1 V source EMF
    assert rf["gain_db"] == pytest.approx([20.0, 0.0])
    assert rf["s11_db"] == pytest.approx([20 * math.log10(1 / 3)] * 2)
    assert rf["nf_db"] == pytest.approx([10 * math.log10(2)] * 2)


def test_rf_missing_file(tmp_path):
    write_wrdata(tmp_path / "rf_wide.dat", {"frequency": [1e9, 2e9], "out_re": [1, 1], "out_im": [0, 0],
                                            "zin_re": [50, 50], "zin_im": [1, 1]})
    with pytest.raises(plot.MissingInput):
        plot.read_rf(tmp_path)


def test_codes_above_validated_body_bias():
    assert plot.tap_voltage(np.array([0, 8, 15])) == pytest.approx([0.025, 0.225, 0.400])
    assert plot.codes_above(0.3) == [12, 13, 14, 15]


# stamps

def test_label_inside_the_project():
    assert plot.label(ROOT / "build" / "signoff" / "eisvogel" / "spec") == "build/signoff/eisvogel/spec"


def test_label_of_another_clone_starts_at_its_build_folder(tmp_path):
    run = tmp_path / "clean" / "build" / "signoff" / "eisvogel" / "spec"
    assert plot.label(run) == "build/signoff/eisvogel/spec"


def test_label_outside_any_build_folder_fails(tmp_path):
    with pytest.raises(plot.MissingInput):
        plot.label(tmp_path / "runs" / "spec")
