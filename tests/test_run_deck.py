import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import run_deck  # noqa: E402


def test_spice_numbers():
    assert run_deck.spice_number("106.2n") == pytest.approx(106.2e-9)
    assert run_deck.spice_number("10p") == pytest.approx(1e-11)
    assert run_deck.spice_number("1meg") == pytest.approx(1e6)
    assert run_deck.spice_number("2.5e-9") == pytest.approx(2.5e-9)
    with pytest.raises(ValueError):
        run_deck.spice_number("n10")


def test_transient_stop_is_the_second_argument():
    deck = "title\n.control\ntran 2p 106.2n 0 10p\n.endc\n"
    assert run_deck.transient_stop(deck) == pytest.approx(106.2e-9)
    assert run_deck.transient_stop("title\nop\n") is None


def test_progress_counts_each_tenth_once():
    progress = run_deck.Progress(100e-9)
    assert progress.feed("Reference value :  1.0e-08\\rReference value :  2.51e-08") == [1, 2]
    assert progress.feed("Reference value :  2.6e-08") == []
    # a value split between two reads
    assert progress.feed(" Reference va") == []
    assert progress.feed("lue :  5.0e-08") == [3, 4, 5]
    assert progress.feed("Reference value :  1.2e-07") == [6, 7, 8, 9, 10]


def test_progress_ignores_other_output():
    progress = run_deck.Progress(10e-9)
    assert progress.feed("Note: Starting dynamic gmin stepping\nvce_max_v = 1.4\n") == []
