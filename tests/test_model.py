# ==============================================================================
# test_model.py   Known answers for the model and its measurements
# ==============================================================================
import numpy as np
import pytest

from model import measure
from model.measure import MeasureError
from model.rhoda_model import (CELLS, Load, Trim, calibrate, cells_on, glitch_per_sample,
                               output_voltage, tone_codes, transfer)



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


#---- glitch ---------------------------------------------------------------------
def test_glitch_sums_switching_cells():
    on = np.arange(CELLS) * 1e-12
    off = -np.arange(CELLS) * 1e-12
    # 127 -> 128: cells 0..3 and unary 4..10 stay? 127 has binary 0..3 and unary 4..10 on;
    # 128 turns unary 11 on and binary 0..3 off
    area = glitch_per_sample([127, 128], on, off)
    assert area[1] == pytest.approx(11e-12 - (0 + 1 + 2 + 3) * 1e-12)


def test_step_areas_of_a_known_exponential():
    # a step of 1 V settling with tau = 0.5 ns from t0: area of v - v_final = -tau
    tau = 0.5e-9
    time = np.linspace(0, 20e-9, 20001)
    v = np.where(time < 5e-9, 0.0, 1 - np.exp(-(time - 5e-9) / tau))
    area = measure.step_areas(time, v, [5e-9], 10e-9)
    assert area[0] == pytest.approx(-tau, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.step_areas(time, v, [15e-9], 10e-9)


#---- spectrum --------------------------------------------------------------------
def test_sfdr_of_a_known_harmonic():
    n = np.arange(4096)
    tone = np.sin(2 * np.pi * 409 * n / 4096)
    third = 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * 409 * n / 4096)
    assert measure.sfdr_dbc(tone + third, 409) == pytest.approx(50, abs=0.01)
    # a harmonic at half the amplitude is 6 dB lower, not 3
    assert measure.sfdr_dbc(tone + third / 2, 409) == pytest.approx(56.02, abs=0.01)
    with pytest.raises(MeasureError):
        measure.sfdr_dbc(tone, 4000)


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
