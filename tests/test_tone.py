# ==============================================================================
# test_tone.py   Tone record, its spectrum and the generated drives
# ==============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from model import switching
from rhoda import tone
from rhoda.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def _section(path):
    text = (ROOT / path).read_text()
    match = re.search(re.escape(tone.BEGIN) + r"\n(.*?)\n" + re.escape(tone.END), text, re.S)
    assert match, f"{path} has no generated section"
    return match.group(1).split("\n")


#---- generated drives ------------------------------------------------------------
def test_decks_hold_what_their_generators_write():
    assert _section("benches/tone.sp") == tone.drive_lines(tone.drive_codes())
    assert _section("model/switching.sp") == switching.latch_drive_lines(switching.sequence(),
                                                                         tone.FIRST_EDGE)


def test_write_section_refuses_a_deck_without_one(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a deck\n.end\n")
    with pytest.raises(MeasureError):
        tone.write_section(deck, ["* nothing"])
    assert deck.read_text() == "* a deck\n.end\n"


#---- record --------------------------------------------------------------------
def test_record_is_coherent_and_prime():
    codes = tone.record_codes()
    assert codes.size == tone.SAMPLES and np.gcd(tone.CYCLES, tone.SAMPLES) == 1
    assert codes.min() >= 0 and codes.max() <= 255
    drive = tone.drive_codes()
    assert list(drive[:tone.WARMUP]) == list(codes[-tone.WARMUP:])


def test_floor_of_the_record():
    floor = tone.floor_figures()
    assert floor["sfdr_dbc"] == pytest.approx(65.0, abs=0.05)


def test_delayed_held_output_reads_the_floor():
    # the ideal codes held one period each, 1.7 ns late: a pure delay moves no spur
    codes = tone.drive_codes()
    t, v = tone.held_output(codes)
    t = t + 1.7e-9 + tone.FIRST_EDGE
    t = np.concatenate([[0.0], t])
    v = np.concatenate([[v[0]], v])
    edges = tone.FIRST_EDGE + tone.PERIOD * np.arange(codes.size + 1)
    figures = tone.transistor_figures(t, v, edges)
    assert figures["sfdr_dbc"] == pytest.approx(tone.floor_figures()["sfdr_dbc"], abs=0.05)


def test_record_outside_the_run_fails():
    with pytest.raises(MeasureError):
        tone.record_spectrum([0.0, 1e-6], [0.0, 0.0], 0.5e-6)


def test_agreement_judges_harmonics_above_the_floor_only():
    floor = {"sfdr_dbc": 65.0}
    transistors = {"sfdr_dbc": 64.0, "h2_dbc": -70.0, "h3_dbc": -60.0}
    model = {"sfdr_dbc": 62.0, "h2_dbc": -80.0, "h3_dbc": -62.5}
    worst, judged = tone.agreement(model, transistors, floor)
    assert judged == 1 and worst == pytest.approx(2.5)


def test_post_script_fails_without_its_file(tmp_path, capsys):
    assert tone.main(["--folder", str(tmp_path)]) == 1
    assert "tone.txt" in capsys.readouterr().err


def test_the_record_is_the_search_best():
    floor, amplitude, offset, phase = tone.search(best=4)[1]
    assert floor == pytest.approx(tone.floor_figures()["sfdr_dbc"])
    assert (amplitude, offset) == (tone.AMPLITUDE, tone.OFFSET)
    assert phase == pytest.approx(tone.PHASE)
