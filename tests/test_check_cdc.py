# ==============================================================================
# test_check_cdc.py   Clock-domain crossings of the synthesised netlist
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "rtl/check_cdc.py"
NETLIST = ROOT / "build/rtl/rhoda_cal.v"
PLANTED = ROOT / "tests/cases/cdc_decoded_done.v"


def run_check(*args):
    return subprocess.run([sys.executable, str(CHECK), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_synthesised_crossing_is_direct():
    # make rebuilds the netlist only when the RTL or the script changed
    subprocess.run(["make", "-s", "synth"], cwd=ROOT, check=True, timeout=600)
    result = run_check(NETLIST)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "crossings = 1" in result.stdout
    assert "violations = 0" in result.stdout
    assert "(sg13g2_dfrbpq_1, done_sync[0]): D from calclk flop" in result.stdout
    assert "cal_done), pin Q, no gate between" in result.stdout
    assert "async_inputs = 1" in result.stdout
    assert ("(sg13g2_dfrbpq_1, sleep_sync[0]): D straight from asynchronous input port sleep, "
            "no gate between") in result.stdout


def test_decoded_done_is_rejected():
    result = run_check(PLANTED)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL clk flop done_sync_0" in result.stdout
    assert "gate done_decode (sg13g2_and2_1" in result.stdout
    assert "violations = 1" in result.stdout


# the planted netlist without its AND gate passes, so the gate alone made it fail
def test_planted_netlist_passes_without_the_gate(tmp_path):
    direct = tmp_path / "direct.v"
    direct.write_text(PLANTED.read_text().replace(".D(cal_done)", ".D(state[1])"))
    result = run_check(direct)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "violations = 0" in result.stdout


# the planted netlist with a SLEEP pin into a CLK flop, straight or through one cell
GATES = {
    "and": "  sg13g2_and2_1 sleep_gate (\n    .A(sleep),\n    .B(rst_n),\n    .X(sleep_gated)\n"
           "  );\n",
    "buffer": "  sg13g2_buf_1 sleep_gate (\n    .A(sleep),\n    .X(sleep_gated)\n  );\n",
    "inverter": "  sg13g2_inv_1 sleep_gate (\n    .A(sleep),\n    .Y(sleep_gated)\n  );\n",
}


def sleep_netlist(tmp_path, gate=None):
    flop = ("  sg13g2_dfrbpq_1 sleep_sync_0 (\n    .CLK(clk),\n"
            f"    .D({'sleep_gated' if gate else 'sleep'}),\n"
            "    .Q(sleep_sync_q),\n    .RESET_B(rst_n)\n  );\n")
    text = PLANTED.read_text().replace(".D(cal_done)", ".D(state[1])")
    text = text.replace("(calclk, clk, rst_n,", "(calclk, clk, rst_n, sleep,")
    text = text.replace("  wire rst_n;\n", "  wire rst_n;\n  input sleep;\n  wire sleep;\n"
                        "  wire sleep_gated;\n  wire sleep_sync_q;\n")
    text = text.replace("  assign cken", GATES.get(gate, "") + flop + "  assign cken")
    netlist = tmp_path / "sleep.v"
    netlist.write_text(text)
    return netlist


def test_sleep_pin_straight_into_its_synchroniser_passes(tmp_path):
    result = run_check(sleep_netlist(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert ("sleep_sync_0 (sg13g2_dfrbpq_1, sleep_sync_q): D straight from asynchronous"
            in result.stdout)
    assert "crossings = 1" in result.stdout
    assert "async_inputs = 1" in result.stdout


def test_sleep_pin_not_named_asynchronous_is_rejected(tmp_path):
    result = run_check(sleep_netlist(tmp_path), "--async-input", "rst_n")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL clk flop sleep_sync_0" in result.stdout
    assert "D is net sleep, driven by port" in result.stdout
    assert "violations = 1" in result.stdout


def test_gated_sleep_pin_is_rejected(tmp_path):
    result = run_check(sleep_netlist(tmp_path, "and"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL clk flop sleep_sync_0" in result.stdout
    assert "gate sleep_gate (sg13g2_and2_1" in result.stdout
    assert "async_inputs = 0" in result.stdout
    assert "violations = 1" in result.stdout


# the placement flow buffers every input port
def test_buffered_sleep_pin_passes(tmp_path):
    result = run_check(sleep_netlist(tmp_path, "buffer"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert ("D from asynchronous input port sleep through buffer sleep_gate (sg13g2_buf_1"
            in result.stdout)
    assert "async_inputs = 1" in result.stdout


def test_inverted_sleep_pin_is_rejected(tmp_path):
    result = run_check(sleep_netlist(tmp_path, "inverter"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "gate sleep_gate (sg13g2_inv_1" in result.stdout
    assert "violations = 1" in result.stdout


def test_missing_netlist_cannot_pass(tmp_path):
    result = run_check(tmp_path / "none.v")
    assert result.returncode == 2
    assert "no netlist" in result.stderr
    assert "violations" not in result.stdout


@pytest.mark.parametrize("old, new, message", [
    (".D(done_sync[0]),", ".D(done_sync[0]", "cannot read"),           # garbled netlist
    (".D(cal_done)", ".D(1'b0)", "synchroniser was not found"),      # no crossing at all
])
def test_netlist_that_cannot_be_judged_fails(tmp_path, old, new, message):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(PLANTED.read_text().replace(old, new))
    result = run_check(netlist)
    assert result.returncode == 2
    assert message in result.stderr
