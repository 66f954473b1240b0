# ==============================================================================
# test_cal_reset.py   The reset test against a planted reset slip
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FILES = ["benches/icarus.sh", "benches/cal_reset_tb.sv", "rtl/rhoda_cal.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def project_copy(tmp_path):
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def run_bench(folder):
    env = {"PATH": os.environ["PATH"], "TMPDIR": str(folder)}
    return subprocess.run(["sh", "benches/icarus.sh", "cal_reset", "unknown_outputs"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)


def unknown_outputs(result):
    assert result.returncode == 0, result.stderr
    found = FIGURE.findall(result.stdout)
    assert len(found) == 1, result.stdout
    return int(found[0])


def test_clean_rtl_has_no_unknown_output(tmp_path):
    assert unknown_outputs(run_bench(project_copy(tmp_path))) == 0


def test_trim_h_out_of_reset_is_counted(tmp_path):
    folder = project_copy(tmp_path)
    patch = ROOT / "tests/cases/cal_trim_h_out_of_reset.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)

    result = run_bench(folder)
    assert unknown_outputs(result) == 1
    assert "trim_h" in result.stdout


def test_broken_rtl_fails_without_figure(tmp_path):
    folder = project_copy(tmp_path)
    rtl = folder / "rtl/rhoda_cal.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))

    result = run_bench(folder)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
