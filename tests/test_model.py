# ==============================================================================
# test_model.py   Known answers for the model and its measurements
# ==============================================================================
import numpy as np
import pytest

from model import measure, switching
from model.measure import MeasureError
from model.rhoda_model import (CELLS, WEIGHTS, Load, Trim, calibrate, cells_on, record_spectrum,
                               output_voltage, tone_codes, transfer)
from rhoda import tone

#---- decoder and transfer ------------------------------------------------------
def test_cells_on_counts_the_weight():
    weights = np.array([1, 2, 4, 8] + [16] * 15)
    for code in (0, 1, 15, 16, 17, 127, 128, 200, 255):
        assert weights[cells_on(code)].sum() == code
    with pytest.raises(ValueError):
        cells_on(256)


def ideal_cells(unit=3.92e-6):
    weights = np.array([1, 2, 4, 8] + [16] * 15, dtype=float)
    return unit * weights, np.zeros(CELLS)


def test_ideal_array_into_250_ohm_is_linear():
    load = Load([0, 2e-3], [0, 0.5])
    _, _, v = transfer(ideal_cells(), ideal_cells(), load, load)
    step = np.diff(v)
    assert np.allclose(step, 2 * 250 * 3.92e-6, rtol=1e-9)
    assert v[255] == pytest.approx(2 * 250 * 3.92e-6 * 255 / 2, rel=1e-9)


def test_output_conductance_lowers_the_output():
    # I = i0 - g V into R: V = R i0 / (1 + g R), a known answer
    load = Load([0, 2e-3], [0, 0.5])
    v = output_voltage(np.array([1e-3]), np.array([1e-4]), load)
    assert v == pytest.approx(250 * 1e-3 / (1 + 1e-4 * 250), rel=1e-9)


def test_load_must_rise():
    with pytest.raises(ValueError):
        Load([0, 1e-3, 2e-3], [0, 0.3, 0.2])


#---- trim and calibration ------------------------------------------------------
def trim_points(unit=1e-6, base=48):
    points = {0: base * unit, 1: (base + 0.5) * unit}
    for k in range(5):
        points[2 ** (k + 1)] = (base + 2 ** k) * unit
    points[63] = (base + 31.5) * unit
    return points


def test_trim_adds_its_legs():
    trim = Trim(trim_points())
    assert trim.current(16, 0) == pytest.approx(64e-6)
    assert trim.current(9, 1) == pytest.approx(57.5e-6)
    assert trim.scale(31, 1) == pytest.approx(79.5 / 64)
    with pytest.raises(ValueError):
        trim.current(32, 0)
    # a failed operating point reads about zero current: the legs come out negative
    points = trim_points()
    points[4] = 7e-12
    with pytest.raises(ValueError):
        Trim(points)


@pytest.mark.parametrize("gain, code", [(1.0, 16), (1.25, 3), (64 / 57.0, 9)])
def test_calibration_finds_the_code(gain, code):
    # full scale 0.25 V x gain x (48 + c + h/2) / 64: the search lands on the nearest code
    def full_scale(c, h):
        return 0.25 * gain * (48 + c + h / 2) / 64
    assert calibrate(full_scale, 0.0) == code


def test_calibration_follows_the_offset_sign():
    # an offset that raises the trip point leaves a higher code, and the reverse
    def full_scale(c, h):
        return 0.25 * (48 + c + h / 2) / 64
    assert calibrate(full_scale, +4e-3) > 16 > calibrate(full_scale, -4e-3)


#---- switching events ------------------------------------------------------------
def test_sequence_switches_each_binary_cell_and_two_unary_cells_both_ways():
    events = [e for e in switching.event_cells(switching.sequence()) if e is not None]
    cells = {0, 1, 2, 3, 4, 18}
    assert {(cell, on) for cell, on in events} == {(c, o) for c in cells for o in (True, False)}
    with pytest.raises(MeasureError):
        switching.event_cells([127, 128])


def _stepped_output(codes, tau, delay, lsb=1e-3, period=10e-9, first=2.5e-9):
    """Differential output of ideal cells that settle with tau after a fixed delay."""
    time = np.linspace(0, first + (len(codes) + 1) * period, 400001)
    v = np.full(time.size, codes[0] * lsb)
    for s in range(1, len(codes)):
        start = first + s * period + delay
        step = (codes[s] - codes[s - 1]) * lsb
        v += step * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    edges = first + period * np.arange(len(codes) + 1)
    return time, v, edges


def test_events_of_known_exponential_steps():
    # a step h settling with tau after delay t0 crosses its midpoint at t0 + tau ln 2, and its
    # area against the step delayed to that crossing is h tau (ln 2 - 1)
    tau, delay = 0.5e-9, 1.5e-9
    codes = switching.sequence()
    time, v, edges = _stepped_output(codes, tau, delay)
    rows = switching.measure_events(time, v, edges, codes)
    assert len(rows) == 12
    for cell, on, base, height, d, area in rows:
        assert height == pytest.approx((1 if on else -1) * WEIGHTS[cell] * 1e-3, rel=1e-3)
        assert d == pytest.approx(delay + tau * np.log(2), abs=2e-12)
        assert area == pytest.approx(height * tau * (np.log(2) - 1), rel=0.01)
    events = switching.Switching(rows)
    levels = events.levels(0.0)
    assert levels == pytest.approx(np.arange(256) * 1e-3, abs=1e-6)
    with pytest.raises(MeasureError):
        switching.measure_events(time, v, edges[:10], codes)


def test_unary_cells_take_the_mean_delay_and_area():
    rows = [(cell, on, 0, 1e-3, 1e-9, 1e-15) for cell in range(4) for on in (True, False)]
    rows += [(4, True, 0, 16e-3, 2.0e-9, -4e-15), (18, True, 224, 16e-3, 2.2e-9, -6e-15),
             (4, False, 16, -16e-3, 1.9e-9, 5e-15), (18, False, 240, -16e-3, 1.7e-9, 3e-15)]
    events = switching.Switching(rows)
    for cell, base in ((5, 16), (11, 112), (18, 224)):
        assert events.delay(cell, True, base) == pytest.approx(2.1e-9)
        assert events.area(cell, True, base) == pytest.approx(-5e-15)
        assert events.delay(cell, False, base) == pytest.approx(1.8e-9)
    assert events.delay(2, True, 100) == pytest.approx(1e-9)


def test_switching_needs_every_cell_both_ways():
    codes = switching.sequence()
    time, v, edges = _stepped_output(codes, 0.5e-9, 1.5e-9)
    rows = switching.measure_events(time, v, edges, codes)
    with pytest.raises(MeasureError):
        switching.Switching([row for row in rows if row[0] != 2])


#---- spectrum of a record --------------------------------------------------------
def test_ideal_record_spectrum_is_the_held_codes():
    codes = tone.record_codes()
    model = record_spectrum(codes, np.arange(256.0), switching.Ideal(), 10e-9)
    t, v = tone.held_output(codes)
    held = tone.record_spectrum(t, v, 0.0)
    assert model[1:] == pytest.approx(held[1:], rel=1e-3, abs=1e-12 * held[tone.CYCLES])


def test_a_late_cell_makes_a_spur():
    class LateUnary(switching.Ideal):
        def delay(self, cell, on, base):
            return 300e-12 if cell == 11 and on else 0.0
    codes = tone.record_codes()
    ideal = tone.spurs(record_spectrum(codes, np.arange(256.0), switching.Ideal(), 10e-9))
    late = tone.spurs(record_spectrum(codes, np.arange(256.0), LateUnary(), 10e-9))
    assert late["sfdr_dbc"] < ideal["sfdr_dbc"] - 3
    assert late["h2_dbc"] > ideal["h2_dbc"] + 10


def test_spurs_of_a_known_harmonic():
    power = np.zeros(65)
    power[13] = 1.0
    power[26] = 1e-6
    power[39] = 1e-7
    figures = tone.spurs(power)
    assert figures["sfdr_dbc"] == pytest.approx(60)
    assert figures["h2_dbc"] == pytest.approx(-60)
    assert figures["h3_dbc"] == pytest.approx(-70)
    with pytest.raises(MeasureError):
        tone.spurs(np.zeros(65))


def test_tone_codes_span_the_range():
    codes = tone_codes()
    assert codes.min() == 0 and codes.max() == 255 and codes.size == 4096


#---- worst values and inputs ------------------------------------------------------
def test_largest_difference_and_worse_side_in_both_orders():
    a = np.array([0.0, 0.1, -0.3])
    b = np.array([0.0, -0.1, 0.0])
    assert measure.largest_difference(a, b) == pytest.approx(0.3)
    assert measure.largest_difference(b, a) == pytest.approx(0.3)
    assert measure.worse_side(-1.5, 1.0) == -1.5
    assert measure.worse_side(1.0, -1.5) == -1.5
    with pytest.raises(MeasureError):
        measure.largest_difference(a, b[:2])


def test_cell_sources_from_two_levels():
    cells = np.tile(np.arange(0, 18.001, 0.25), 2)
    half = cells.size // 2
    i0 = 1e-6 * (1 + np.round(cells))
    g = 1e-9
    v = np.concatenate([np.full(half, 0.01), np.full(half, 0.26)])
    i = i0 - g * v
    got_i0, got_g = measure.cell_sources(cells, v, i)
    assert np.allclose(got_i0, 1e-6 * np.arange(1, 20), rtol=1e-9)
    assert np.allclose(got_g, g, rtol=1e-6)
    with pytest.raises(MeasureError):
        measure.cell_sources(cells[:-1], v[:-1], i[:-1])


def test_garbled_and_missing_files(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text(" v-sweep v(cell) v(outp)\n 0 0 1\n 1 1 x\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(cell)", "v(outp)"])
    path.write_text(" v-sweep v(cell) v(outn)\n 0 0 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(cell)", "v(outp)"])
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt", ["v(cell)"])
    with pytest.raises(MeasureError):
        measure.tagged_points("trim_point 0 1e-3\ntrim_point 1 x\n", "trim_point", 2)
    with pytest.raises(MeasureError):
        measure.tagged_points("trim_point 0 1e-3\n", "trim_point", 8)


#---- bench decks -----------------------------------------------------------------
def test_deck_sets_a_param_in_place_and_refuses_a_missing_one(tmp_path):
    from model import bench
    source = tmp_path / "a.sp"
    source.write_text("* title\n.lib x.lib tt\n.param decision_trial=1\nr1 a 0 1k\n")
    text = bench.deck(source, "h.spice", "n.spice", {"decision_trial": 0})
    assert text.splitlines() == ["* title", ".include h.spice", ".include n.spice",
                                 ".param decision_trial=0", "r1 a 0 1k"]
    with pytest.raises(measure.MeasureError):
        bench.deck(source, "h.spice", "n.spice", {"other": 0})
