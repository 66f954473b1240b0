# ==============================================================================
# test_iq.py   Known answers for the I/Q gain match
# ==============================================================================
import math

import pytest

from model.iq import IQError, image_rejection_db, main, match, read_runs


def seed_folder(root, name, text):
    folder = root / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def bench_log(percent):
    return (f"cal_code = 16\nfs_error_cal_pct = 0.1\nfs_diff_cal_pct = {percent}\n"
            "model.bench: noise_uvrms is an estimate from .noise at code 128, 10 kHz to 50 MHz\n")


@pytest.fixture
def run(tmp_path):
    # gains 0.99, 1.00, 1.01: mean 1, sigma 1 %
    for seed, percent in ((2, -1), (5, 1), (7, 0)):
        seed_folder(tmp_path, f"tt_sample_{seed}", bench_log(percent))
    seed_folder(tmp_path, "tt", bench_log(0.5))
    return tmp_path


#---- known answers -------------------------------------------------------------
def test_sigma_and_worst_pair(run):
    gains = read_runs([run])
    assert list(gains) == ["tt"]
    assert sorted(gains["tt"]) == [2, 5, 7]
    figures = match(gains["tt"])
    assert figures["pairs"] == 3
    assert figures["gain_sigma_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["ratio_sigma_pct"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert figures["worst_pair"] == (2, 5)
    assert figures["worst_ratio_error_pct"] == pytest.approx(2 / 0.99, rel=1e-9)


def test_image_rejection():
    # 1.01 / 0.99 - 1 = 2/99, so 2 / epsilon = 99
    assert image_rejection_db(2 / 99) == pytest.approx(20 * math.log10(99), rel=1e-12)
    assert image_rejection_db(-0.02) == pytest.approx(40.0, rel=1e-12)
    assert image_rejection_db(0) == math.inf
    figures = match({1: 0.99, 2: 1.0, 3: 1.01})
    assert figures["irr_3sigma_db"] == pytest.approx(20 * math.log10(2 / (0.03 * math.sqrt(2))), rel=1e-9)
    assert figures["irr_worst_db"] == pytest.approx(20 * math.log10(99), rel=1e-9)


def test_corners_apart(tmp_path):
    seed_folder(tmp_path, "tt_sample_1", bench_log(0.2))
    seed_folder(tmp_path, "tt_sample_2", bench_log(-0.2))
    seed_folder(tmp_path, "slow_cold_sample_1", bench_log(0.4))
    seed_folder(tmp_path, "slow_cold_sample_2", bench_log(0.6))
    gains = read_runs([tmp_path / "spec" / "model"])
    assert gains["tt"] == {1: pytest.approx(1.002), 2: pytest.approx(0.998)}
    assert gains["slow_cold"] == {1: pytest.approx(1.004), 2: pytest.approx(1.006)}


def test_report(run, capsys):
    assert main([str(run)]) == 0
    out = capsys.readouterr().out
    assert "tt: 3 seeds, 3 pairs" in out
    assert "worst_pair             = seeds 2 and 5" in out
    assert "irr_worst_db           = 39.91" in out


#---- bad input -----------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "cal_code = 16\n",
    "fs_diff_cal_pct = 0.1x\n",
    "fs_diff_cal_pct = \n",
    "fs_diff_cal_pct = nan\n",
    "fs_diff_cal_pct = 0.1\nfs_diff_cal_pct = 0.2\n",
])
def test_garbled_log_fails(run, text, capsys):
    (run / "spec" / "model" / "tt_sample_7" / "command.log").write_text(text)
    with pytest.raises(IQError):
        read_runs([run])
    assert main([str(run)]) == 1
    assert "model.iq:" in capsys.readouterr().err


def test_missing_inputs_fail(run, tmp_path, capsys):
    (run / "spec" / "model" / "tt_sample_5" / "command.log").unlink()
    assert main([str(run)]) == 1
    assert main([str(tmp_path / "nowhere")]) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main([str(empty)]) == 1
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    assert main([str(values)]) == 1
    err = capsys.readouterr().err
    assert "no file" in err and "no folder" in err and "no seed folders" in err and "is a file" in err


def test_one_seed_or_a_seed_twice_fails(tmp_path):
    seed_folder(tmp_path / "a", "tt_sample_1", bench_log(0.1))
    assert main([str(tmp_path / "a")]) == 1
    seed_folder(tmp_path / "b", "tt_sample_1", bench_log(0.2))
    assert main([str(tmp_path / "a"), str(tmp_path / "b")]) == 1
