# ==============================================================================
# test_dynamic.py   Known answers for the settling, glitch and excursion measures
# ==============================================================================
import numpy as np
import pytest

from rhoda.dynamic import excursion, glitch_area, main, rising_edges, settle_time, worst_excursion
from rhoda.wrdata import MeasureError

LSB = 2e-3


def exp_step(t, t0, v0, v1, tau):
    return np.where(t < t0, v0, v1 + (v0 - v1) * np.exp(-(t - t0) / tau))


def test_settle_first_order():
    # a 255-LSB step with tau = 1 ns enters 0.5 LSB after tau ln(510) = 6.234 ns
    t = np.linspace(0, 20e-9, 40001)
    v = exp_step(t, 2e-9, 0.0, 255 * LSB, 1e-9)
    s = settle_time(t, v, 2e-9, 19e-9, LSB, tail=1e-9)
    assert s == pytest.approx(1e-9 * np.log(510), rel=2e-3)
    # a falling step settles alike (the band is about the final value, either sign)
    s2 = settle_time(t, 255 * LSB - v, 2e-9, 19e-9, LSB, tail=1e-9)
    assert s2 == pytest.approx(s, rel=1e-6)


def test_settle_late_ring_counts():
    # a ring that leaves the band again at 8 ns must set the figure, not the first entry
    t = np.linspace(0, 20e-9, 40001)
    v = exp_step(t, 0, 0.0, 255 * LSB, 0.5e-9) + np.where((t > 8e-9) & (t < 8.2e-9), 2 * LSB, 0)
    assert settle_time(t, v, 0, 19e-9, LSB) == pytest.approx(8.2e-9, abs=2e-11)


def test_settle_never_settles_fails():
    t = np.linspace(0, 20e-9, 2001)
    v = 255 * LSB * t / 20e-9  # a ramp: still moving at the end
    with pytest.raises(MeasureError):
        settle_time(t, v, 0, 20e-9, LSB, tail=1e-9)


def test_glitch_doublet_known_area():
    # a 1-LSB step at 1 ns plus a triangle of 10 mV peak and 0.4 ns base before it: area 2 pV*s
    t = np.linspace(0, 10e-9, 100001)
    step = np.where(t >= 1e-9, LSB, 0.0)
    tri = np.clip(10e-3 * (1 - np.abs(t - 0.5e-9) / 0.2e-9), 0, None)
    area = glitch_area(t, step + tri, 0.0, 10e-9, 0.0, LSB)
    # the triangle crosses the midpoint early, so the ideal steps there
    mid_cross = t[np.argmax(step + tri >= LSB / 2)]
    ideal = np.where(t < mid_cross, 0.0, LSB)
    expected = np.trapezoid(np.abs(step + tri - ideal), t)
    assert area == pytest.approx(expected, rel=1e-3)
    assert 1.5e-12 < area < 2.5e-12
    # the same glitch mirrored (a falling code) gives the same area
    assert glitch_area(t, -(step + tri), 0.0, 10e-9, 0.0, -LSB) == pytest.approx(area, rel=1e-6)


def test_glitch_clean_step_is_small():
    t = np.linspace(0, 10e-9, 100001)
    v = exp_step(t, 1e-9, 0.0, LSB, 0.1e-9)
    area = glitch_area(t, v, 0.0, 10e-9, 0.0, LSB)
    # LSB tau (ln 2 - 1/2) before the midpoint plus LSB tau / 2 after it
    assert area == pytest.approx(LSB * 0.1e-9 * np.log(2), rel=0.01)


def test_edges_and_files(tmp_path, capsys):
    # A 100 MHz clock starting high puts edge 0 at 10 ns. The output steps 0 -> 255 at edge 1
    # (20 ns, tau 1 ns), holds 255 through the period after edge 2 with a 0.5 LSB, 1 ns spur at
    # 33 ns, goes to 127 at 41 ns and steps 127 -> 128 1 ns after edge 4 (50 ns).
    t = np.linspace(0, 80e-9, 80001)
    clk = 1.2 * ((t % 10e-9) < 5e-9)
    edges = rising_edges(t, clk)
    assert edges[0] == pytest.approx(10e-9, abs=2e-12) and edges[1] == pytest.approx(20e-9, abs=2e-12)
    v = exp_step(t, 20e-9, -255 * LSB / 2, 255 * LSB / 2, 1e-9)
    v = v + np.where((t >= 33e-9) & (t < 34e-9), 0.5 * LSB, 0.0)
    v = np.where(t >= 41e-9, -0.5 * LSB, v)
    v = np.where(t >= 50e-9, exp_step(t, 51e-9, -0.5 * LSB, 0.5 * LSB, 0.2e-9), v)
    path = tmp_path / "dynamic.txt"
    path.write_text("".join(f"{a:.9e} {b:.9e} {a:.9e} {c:.9e}\n" for a, b, c in zip(t, v, clk)))
    args = ["--settle-edge", "1", "--settle-periods", "1", "--glitch-edge", "4", "--hold-edges", "0,2"]
    assert main(args + [str(path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    # the final value is the mean of the last ns, 0.012 LSB short of the end
    assert float(out["settle_ns"]) == pytest.approx(np.log(510), rel=1e-2)
    assert float(out["lsb_mv"]) == pytest.approx(LSB * 1e3, rel=1e-3)
    # the spur less its tenth that the mean takes up
    assert float(out["excursion_lsb"]) == pytest.approx(0.45, abs=0.015)

    # swapped edges: the 'glitch' step is then 255 LSB, not 1
    assert main(["--settle-edge", "4", "--settle-periods", "1", "--glitch-edge", "1", "--hold-edges", "0,2",
                 str(path)]) == 1
    # 255 is held for two periods, not three
    assert main(["--settle-edge", "1", "--settle-periods", "3", "--glitch-edge", "4", "--hold-edges", "0,2",
                 str(path)]) == 1
    assert main(["--settle-edge", "1", "--settle-periods", "0", "--glitch-edge", "4", "--hold-edges", "0,2",
                 str(path)]) == 1
    # a hold window at code 127 is not an end of the range
    assert main(["--settle-edge", "1", "--settle-periods", "1", "--glitch-edge", "4", "--hold-edges", "0,3",
                 str(path)]) == 1
    # a hold window past the last edge
    assert main(["--settle-edge", "1", "--settle-periods", "1", "--glitch-edge", "4", "--hold-edges", "0,9",
                 str(path)]) == 1
    with pytest.raises(SystemExit):
        main(["--settle-edge", "1", "--settle-periods", "1", "--glitch-edge", "4", "--hold-edges", "two",
              str(path)])

    # missing file, garbled file
    assert main(args + [str(tmp_path / "x.txt")]) == 1
    path.write_text("1 2 3\n")
    assert main(args + [str(path)]) == 1


def test_slow_tail_is_seen(tmp_path, capsys):
    # The 0 -> 255 step at edge 1 (20 ns) settles with tau 0.5 ns, plus a -1 LSB tail of 15 ns
    # that is still -0.53 LSB at the end of the step's own period. 255 is held through edge 5
    # (60 ns), then 127 from 61 ns and 128 from 71 ns.
    t = np.linspace(0, 90e-9, 90001)
    clk = 1.2 * ((t % 10e-9) < 5e-9)
    tau = 15e-9
    v = exp_step(t, 20e-9, -255 * LSB / 2, 255 * LSB / 2, 0.5e-9)
    v = v - LSB * np.where(t >= 20e-9, np.exp(-(t - 20e-9) / tau), 0.0)
    v = np.where(t >= 61e-9, -0.5 * LSB, v)
    v = np.where(t >= 71e-9, 0.5 * LSB, v)
    path = tmp_path / "dynamic.txt"
    path.write_text("".join(f"{a:.9e} {b:.9e} {a:.9e} {c:.9e}\n" for a, b, c in zip(t, v, clk)))

    # tail left in the last ns of the hold, and the time it is within 0.5 LSB of that
    def tail_mean(end):
        return LSB * tau / 1e-9 * (np.exp(-(end - 1e-9) / tau) - np.exp(-end / tau))

    left = tail_mean(40e-9)
    expected = -tau * np.log(0.5 + left / LSB)
    assert expected == pytest.approx(8.39e-9, abs=0.01e-9)

    common = ["--settle-edge", "1", "--glitch-edge", "6", "--hold-edges", "0,3", str(path)]
    assert main(["--settle-periods", "4"] + common) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["settle_ns"]) * 1e-9 == pytest.approx(expected, abs=0.01e-9)
    assert float(out["settle_tail_lsb"]) == pytest.approx((tail_mean(10e-9) - left) / LSB, rel=2e-3)

    # a final value from the step's own period hides the tail
    assert main(["--settle-periods", "1"] + common) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["settle_ns"]) < 4
    assert float(out["settle_tail_lsb"]) == pytest.approx(0, abs=1e-9)


def spur(t, start, width, height):
    return np.where((t >= start) & (t < start + width), height, 0.0)


def test_excursion_known_answer():
    # a 2 ns spur of 1 mV in 10 ns on 0.25 V: the mean rises by 0.2 mV, so 0.8 mV
    t = np.linspace(0, 10e-9, 100001)
    v = 0.25 + spur(t, 3e-9, 2e-9, 1e-3)
    assert excursion(t, v, 0, 10e-9) == pytest.approx(0.8e-3, rel=2e-3)
    # a dip of the same size reads the same
    assert excursion(t, 0.5 - v, 0, 10e-9) == pytest.approx(0.8e-3, rel=2e-3)
    # a flat output has none
    assert excursion(t, np.full_like(t, 0.25), 0, 10e-9) == pytest.approx(0, abs=1e-12)


def test_excursion_worst_in_either_order():
    # the period from 10 ns carries twice the spur of the one before
    t = np.linspace(0, 20e-9, 200001)
    v = 0.1 + spur(t, 2e-9, 1e-9, 0.5e-3) - spur(t, 14e-9, 1e-9, 1e-3)
    first, second = (0, 10e-9), (10e-9, 20e-9)
    assert excursion(t, v, *first) == pytest.approx(0.45e-3, rel=2e-3)
    assert worst_excursion(t, v, [first, second]) == pytest.approx(0.9e-3, rel=2e-3)
    assert worst_excursion(t, v, [second, first]) == pytest.approx(0.9e-3, rel=2e-3)


def test_excursion_bad_window_fails():
    t = np.linspace(0, 10e-9, 1001)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        excursion(t, v, 5e-9, 15e-9)
    with pytest.raises(MeasureError):
        excursion(t, v, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        worst_excursion(t, v, [])
