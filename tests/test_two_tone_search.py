"""Tests of the tone-level search of the transistor two-tone record."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))

import two_tone_search  # noqa: E402
from two_tone_search import MeasureError, first_guess, next_level  # noqa: E402


def table(gain_db):
    pin = np.linspace(-30.0, 0.0, 301)
    gain = gain_db(pin)
    return {"pin_dbm": pin, "pout_dbm": pin + gain, "gain_db": gain}


def test_first_guess_of_a_linear_chain():
    # 20 dB of gain: two 5 dBm output tones need -15 dBm each
    assert first_guess(table(lambda pin: np.full_like(pin, 20.0)), 5.0) == pytest.approx(-15.0, abs=1e-9)


def test_first_guess_reads_the_gain_3_db_above_one_tone():
    # gain falls by 0.1 dB a dB of input; one tone at 4 dBm means 7 dBm at the output in all
    chain = table(lambda pin: 22.0 - 0.1 * (pin + 30.0))
    pout = chain["pout_dbm"]
    index = np.flatnonzero(pout >= 7.0)[0]
    assert first_guess(chain, 4.0) == pytest.approx(4.0 - chain["gain_db"][index], abs=1e-9)
    assert first_guess(chain, 4.0) != pytest.approx(4.0 - chain["gain_db"][np.flatnonzero(pout >= 4.0)[0]])


def test_first_guess_past_the_ramp_fails():
    with pytest.raises(MeasureError, match="never reaches"):
        first_guess(table(lambda pin: np.full_like(pin, 10.0)), 15.0)


def test_next_level_steps_one_for_one_at_first():
    assert next_level([(-20.0, 3.0)], 5.0) == pytest.approx(-18.0)
    assert next_level([(-20.0, 7.0)], 5.0) == pytest.approx(-22.0)


def test_next_level_follows_the_secant():
    # the output moves 2 dB for each input dB, so 1 dB short needs half a dB more
    assert next_level([(-20.0, 3.0), (-19.0, 5.0)], 6.0) == pytest.approx(-18.5)


def test_next_level_ignores_a_wild_secant():
    assert next_level([(-20.0, 3.0), (-19.0, 3.01)], 4.0) == pytest.approx(-18.01)


def test_spacing_must_be_positive(capsys):
    assert two_tone_search.main(["--spacing=-2e6"]) == 1
    assert "not a positive number" in capsys.readouterr().err


def test_without_signoff_the_search_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert two_tone_search.main([]) == 1
    err = capsys.readouterr().err
    assert "SIGNOFF_HEADER is not set" in err


def test_the_differential_chain_has_its_own_decks(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "corner.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    single, differential = two_tone_search.Chain(), two_tone_search.Chain(differential=True)
    assert (single.resistance, differential.resistance) == (50.0, 100.0)
    assert "pa_driver_diff.spice" not in two_tone_search.compression_deck(single)
    deck = two_tone_search.compression_deck(differential)
    assert deck.startswith("* Differential PA driver compression")
    assert "spice/pa_driver_diff.spice" in deck and "bench/compression_diff_ramp.spice" in deck
    assert differential.post.STATES[0] == ("on", "compression_diff_on.dat")


def test_differential_tones_are_antiphase_from_100_ohm():
    deck = two_tone_search.TWO_TONE_DIFF_DECK
    assert "sqrt(8*100*1e-3*10**(tone_dbm/10))" in deck
    assert "Bsrc_n src_n 0 V = -v(src_p)" in deck
    assert deck.count(" 50\n") == 4
