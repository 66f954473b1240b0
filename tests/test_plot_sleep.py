# ==============================================================================
# test_plot_sleep.py   Plot of the recorded sleep run
# ==============================================================================
import numpy as np

from rhoda import plot_sleep


def _record(path, rows=50, vectors=7):
    t = np.linspace(0, 8e-6, rows)
    columns = [t, 0.25 * (t < 4e-6), 0.25 * (t > 4e-6), 1.2 * (t > 4.6e-6), 1.2 * (t > 3.8e-6),
               1.2 * (t > 3.8e-6), -1.2e-3 * (t < 4.6e-6) - 2e-8, -1e-6 * np.ones(rows)]
    with open(path, "w") as out:
        for k in range(rows):
            out.write(" ".join(f"{t[k]:.6e} {columns[1 + v][k]:.6e}" for v in range(vectors)) + "\n")


def test_missing_record_is_a_clear_error(tmp_path, capsys):
    assert plot_sleep.main(["--run", str(tmp_path), "--out", str(tmp_path / "a.png")]) == 1
    assert "record_sleep.txt" in capsys.readouterr().err
    assert not (tmp_path / "a.png").exists()


def test_short_row_is_refused(tmp_path, capsys):
    (tmp_path / "record_sleep.txt").write_text("0 1 0 2\n")
    assert plot_sleep.main(["--run", str(tmp_path), "--out", str(tmp_path / "a.png")]) == 1
    assert "columns" in capsys.readouterr().err


def test_record_is_drawn(tmp_path):
    _record(tmp_path / "record_sleep.txt")
    assert plot_sleep.main(["--run", str(tmp_path), "--out", str(tmp_path / "a.png")]) == 0
    assert (tmp_path / "a.png").stat().st_size > 0
