import pytest

import loop_bench
import simrun
from loop_deck import Oscillator


def test_curve_moves_to_lock_at_the_chosen_vtune():
    oscillator = Oscillator(f0=6.02e9, vcenter=0.57, k1=150e6, k2=-20e6, vlow=0.15, vhigh=0.99)
    moved = loop_bench.moved_to_lock_at(oscillator, 0.57)
    assert moved.vtune_for(6.0e9) == pytest.approx(0.57, abs=1e-6)
    assert moved.kvco(0.57) == pytest.approx(oscillator.kvco(0.57))
    assert moved.f0 == pytest.approx(6.0e9)


def test_lock_vtune_is_read_only_in_a_hand_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv(loop_bench.LOCK_VTUNE_VARIABLE, raising=False)
    assert loop_bench.hand_lock_vtune(1.14) is None
    monkeypatch.setenv(loop_bench.LOCK_VTUNE_VARIABLE, "0.57")
    assert loop_bench.hand_lock_vtune(1.14) == pytest.approx(0.57)
    for garbled in ("0.57V", "0.2", "0.9"):
        monkeypatch.setenv(loop_bench.LOCK_VTUNE_VARIABLE, garbled)
        with pytest.raises(simrun.SimulationError):
            loop_bench.hand_lock_vtune(1.14)
    monkeypatch.setenv(loop_bench.LOCK_VTUNE_VARIABLE, "0.57")
    monkeypatch.setenv("SIGNOFF_HEADER", "/dev/null")
    with pytest.raises(simrun.SimulationError):
        loop_bench.hand_lock_vtune(1.14)
