# ==============================================================================
# test_watch.py   Progress lines of the simulation watcher
# ==============================================================================
import os
import sys
import time
from pathlib import Path

import pytest

from rhoda.watch import main, progress, spice_number, status, stop_time

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "watch_run.log").read_text()
DECK = (CASES / "watch_run.sp").read_text()


def test_spice_numbers():
    assert spice_number("3.99u") == pytest.approx(3.99e-6)
    assert spice_number("84n") == pytest.approx(84e-9)
    assert spice_number("0.5ns") == pytest.approx(0.5e-9)
    assert spice_number("2e-9") == pytest.approx(2e-9)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("1M") == pytest.approx(1e-3)
    assert spice_number("******") is None
    assert spice_number("1.5.3") is None


def test_stop_time_of_the_deck():
    assert stop_time(DECK) == pytest.approx(3.99e-6)
    assert stop_time(".tran 0.1n 84n\n") == pytest.approx(84e-9)
    assert stop_time("* no analysis\n.op\n") is None


def test_phases_of_the_log():
    table = LOG.index("Initial Transient Solution")
    assert progress(LOG[:table]) == ("operating point", None)
    assert progress(LOG[:LOG.index("Reference value")]) == ("transient", None)

    # the last readable value counts, a garbled one is skipped
    assert progress(LOG) == ("transient", pytest.approx(2.5e-6))
    assert progress(LOG + "\nNo. of Data Rows : 7111\nt_done = 3.8e-06\n") == ("after the transient", None)

    # a second transient starts from zero again
    second = LOG + "\nNo. of Data Rows : 7111\n\nInitial Transient Solution\n Reference value :  4.0e-08\n"
    assert progress(second) == ("transient", pytest.approx(4e-8))


def test_status_line():
    assert status(390, "transient", 1.2e-6, 3.99e-6) == "6.5 min, transient, 1.200 us of 3.990 us (30 %)"
    assert status(60, "transient", 42e-9, 84e-9) == "1.0 min, transient, 42.000 ns of 84.000 ns (50 %)"
    assert status(60, "transient", None, 3.99e-6) == "1.0 min, transient, no simulated time in the log"
    assert status(30, "operating point", None, None) == "0.5 min, operating point"


def run_watch(tmp_path, capsys, script):
    code = main(["--every", "0.2", "--name", "sim", str(tmp_path / "run.log"), "--",
                 sys.executable, "-c", script])
    return code, capsys.readouterr().err


def test_progress_while_the_command_runs(tmp_path, capsys):
    script = (f"import shutil, sys, time\n"
              f"shutil.copy({str(CASES / 'watch_run.sp')!r}, {str(tmp_path / 'run.sp')!r})\n"
              f"shutil.copy({str(CASES / 'watch_run.log')!r}, {str(tmp_path / 'run.log')!r})\n"
              f"time.sleep(1.0)\n"
              f"sys.exit(3)\n")
    code, err = run_watch(tmp_path, capsys, script)
    assert code == 3
    assert "sim: 0.0 min, transient, 2.500 us of 3.990 us (63 %)" in err
    assert err.rstrip().endswith("exit status 3")


def test_a_log_left_by_an_earlier_run_is_ignored(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG + "\nNo. of Data Rows : 7111\n")
    (tmp_path / "run.sp").write_text(DECK)
    old = time.time() - 3600
    os.utime(tmp_path / "run.log", (old, old))
    os.utime(tmp_path / "run.sp", (old, old))
    code, err = run_watch(tmp_path, capsys, "import time; time.sleep(0.5)")
    assert code == 0
    assert "starting" in err
    assert "after the transient" not in err


def test_a_command_is_required():
    with pytest.raises(SystemExit) as stop:
        main(["run.log"])
    assert stop.value.code == 2
