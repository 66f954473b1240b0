# ==============================================================================
# test_linearity.py   Known answers for the DNL and INL measure
# ==============================================================================
import numpy as np
import pytest

from rhoda.linearity import inl_dnl, from_file, main
from rhoda.wrdata import MeasureError

LSB = 250e-3 * 2 / 255  # differential step of the nominal DAC


def ideal():
    return -0.25 + LSB * np.arange(256)


def write(path, outp, outn, codes=None):
    codes = np.arange(256) if codes is None else codes
    path.write_text("".join(f" {c:.6e} {p:.9e} {c:.6e} {n:.9e}\n" for c, p, n in zip(codes, outp, outn)))


def test_ideal_is_zero():
    inl, dnl = inl_dnl(ideal())
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_major_carry_step():
    # code 128 one third of an LSB high from there on: DNL +1/3 at 128; INL about 1/3 * 128/255
    v = ideal()
    v[128:] += LSB / 3
    inl, dnl = inl_dnl(v)
    lsb = (v[-1] - v[0]) / 255
    assert dnl[127] == pytest.approx((LSB + LSB / 3) / lsb - 1, abs=1e-9)
    assert np.argmax(np.abs(dnl)) == 127
    assert np.max(inl) == pytest.approx((LSB / 3) * 127 / 255 / lsb, rel=1e-6)


def test_bow_both_signs():
    # a parabolic bow of +0.8 LSB peak is INL 0.8, and -0.8 LSB is 0.8 too (magnitudes)
    k = np.arange(256)
    for sign in (1, -1):
        v = ideal() + sign * 0.8 * LSB * 4 * k * (255 - k) / 255**2
        inl, _ = inl_dnl(v)
        assert np.max(np.abs(inl)) == pytest.approx(0.8, rel=1e-3)
        assert np.sign(inl[128]) == sign


def test_wrong_count_or_order_fails():
    with pytest.raises(MeasureError):
        inl_dnl(ideal()[:255])
    with pytest.raises(MeasureError):
        inl_dnl(ideal()[::-1])  # decreasing: swapped outputs


def test_file_roundtrip_and_garbled(tmp_path, capsys):
    v = ideal()
    path = tmp_path / "linearity.txt"
    write(path, v / 2, -v / 2)
    inl, dnl = from_file(path)
    assert np.max(np.abs(dnl)) < 1e-6
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = " in out and "inl_lsb = " in out
    # swapped OUTP and OUTN: the step turns negative and the measure must fail
    write(path, -v / 2, v / 2)
    assert main([str(path)]) == 1
    # garbled line, missing file, short sweep, codes out of order
    path.write_text("0 1 0 x\n")
    assert main([str(path)]) == 1
    assert main([str(tmp_path / "none.txt")]) == 1
    write(path, v[:200] / 2, -v[:200] / 2, np.arange(200))
    assert main([str(path)]) == 1
    codes = np.arange(256)
    codes[[3, 4]] = codes[[4, 3]]
    write(path, v / 2, -v / 2, codes)
    assert main([str(path)]) == 1


def test_quarter_code_sweep_takes_whole_codes(tmp_path):
    # a sweep in quarter codes with junk between the whole codes gives the whole-code answer
    v = ideal()
    v[128:] += LSB / 3
    codes = np.arange(0, 255.001, 0.25)
    vq = np.interp(codes, np.arange(256), v) + np.where(np.abs(codes - np.round(codes)) > 1e-6, 0.1, 0)
    path = tmp_path / "linearity.txt"
    write(path, vq / 2, -vq / 2, codes)
    inl, dnl = from_file(path)
    ref_inl, ref_dnl = inl_dnl(v)
    assert np.max(np.abs(dnl - ref_dnl)) < 1e-5 and np.max(np.abs(inl - ref_inl)) < 1e-5
    # a quarter sweep that stops at 254.75 misses code 255
    write(path, vq[:-1] / 2, -vq[:-1] / 2, codes[:-1])
    with pytest.raises(MeasureError):
        from_file(path)
