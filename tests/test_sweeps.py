import pytest

from eisvogel import sweeps


def _trim_run(folder, name, **figures):
    run = folder / "spec" / "trim" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def _trim_folder(folder):
    _trim_run(folder, "tt_temp_27_vdd_1.2", code=9, trim_reached=1, idd_ma=1.398)
    _trim_run(folder, "tt_temp_27_vdd_1.2_sample_1", code=9, trim_reached=1, idd_ma=1.40)
    _trim_run(folder, "tt_temp_27_vdd_1.2_sample_2", code=15, trim_reached=0, idd_ma=1.25)
    _trim_run(folder, "tt_temp_27_vdd_1.2_sample_21", code=0, trim_reached=0, idd_ma=1.60)
    _trim_run(folder, "tt_temp_27_vdd_1.2_sample_3", code=3, trim_reached=1, idd_ma=1.45)
    # a run that died before printing its figures
    run = folder / "spec" / "trim" / "tt_temp_27_vdd_1.2_sample_4"
    run.mkdir(parents=True)
    (run / "command.log").write_text("Traceback (most recent call last):\nSpiceError: timestep too small\n")
    return folder


def test_trim_summary_counts_and_spread(tmp_path):
    runs = sweeps.trim_runs(_trim_folder(tmp_path))
    result = sweeps.trim_summary(runs)
    assert (result["samples"], result["failed"], result["below"], result["above"]) == (5, 1, 1, 1)
    assert (result["idd_min"], result["idd_max"]) == (1.25, 1.60)
    assert result["idd_sigma"] == pytest.approx(0.144338, abs=1e-6)
    assert (result["code_min"], result["code_max"], result["end_code"]) == (0, 15, 2)
    assert result["code_sigma"] == pytest.approx(6.65207, abs=1e-5)
    # sample 21 is beyond the first 20
    assert (result["first_min"], result["first_max"]) == (1.25, 1.45)


def test_codes_hold_the_nominal_trim(tmp_path):
    assert sweeps.iip3_codes(sweeps.trim_runs(_trim_folder(tmp_path))) == "0,9,15"


def test_codes_without_a_trim_are_the_end_codes(tmp_path):
    assert sweeps.iip3_codes(sweeps.trim_runs(tmp_path)) == "0,15"
    _trim_run(tmp_path, "ff_hot_temp_27_vdd_1.2", code=0, trim_reached=0, idd_ma=1.51)
    assert sweeps.iip3_codes(sweeps.trim_runs(tmp_path)) == "0,15"


def test_trim_summary_without_results(tmp_path):
    assert sweeps.trim_summary(sweeps.trim_runs(tmp_path)) == {"samples": 0, "failed": 0}


def test_iip3_runs_read_pw_and_figure(tmp_path):
    for code, pw, post in (("0.0", "0.0257116", "iip3_dbm = -27.333\npin_dbm = -45.008\n"),
                           ("15.0", "0.402369", None)):
        run = tmp_path / "spec" / "iip3" / f"tt_code_{code}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Node        Voltage\n----        -------\nvdd         1.2\n"
                                     f"xdut.xcore.pw     {pw}\nxdut.xcore.xopen.tap 0.025\n")
        if post:
            (run / "post.log").write_text(post)
    assert sweeps.iip3_runs(tmp_path) == [(0, 0.0257116, -27.333), (15, 0.402369, None)]


def test_summary_lines_name_every_corner(tmp_path):
    _trim_folder(tmp_path / "trim.tt")
    lines = sweeps.summary_lines(tmp_path, ["tt", "ff_hot"])
    rows = [line.split() for line in lines]
    assert rows[2][:5] == ["tt", "5", "1", "1", "1"]
    assert rows[3] == ["ff_hot", "0", "0", "no", "result"]
    assert ["ff_hot", "no", "result"] in rows and ["tt", "no", "result"] in rows
    assert not any("nan" in line for line in lines)


def test_usage(capsys):
    assert sweeps.main([]) == 2
    assert "usage" in capsys.readouterr().err
