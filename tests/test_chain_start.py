import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench_tools  # noqa: E402
import composition as cp  # noqa: E402

FAILED = """Warning: Dynamic gmin stepping failed
Warning: True gmin stepping failed
Warning: source stepping failed
Note: Transient op started
"""
CONVERGED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_failed_operating_point_is_told_apart():
    assert cp.no_operating_point(FAILED)
    assert cp.no_operating_point("Note: Transient op started\n")
    assert not cp.no_operating_point(CONVERGED)
    assert not cp.no_operating_point("")


def fake_runs(monkeypatch, tmp_path, logs):
    """run_decks that writes the next log and fails like the real one when it holds an error."""
    made = []

    def run_decks(folder, decks, parallel=1):
        (name, text), = decks.items()
        made.append(text)
        log = logs.pop(0)
        (folder / f"{name}.log").write_text(log)
        if "Transient op" in log or "error" in log:
            raise bench_tools.BenchError(f"{name}.log: void")
        return {name: log}

    monkeypatch.setattr(cp, "run_decks", run_decks)
    return made


def test_idle_start_only_after_a_failed_operating_point(monkeypatch, tmp_path):
    made = fake_runs(monkeypatch, tmp_path, [CONVERGED])
    assert cp.run_chain_decks(tmp_path, {"chain": lambda idle: f"idle={idle}"}) == {"chain": CONVERGED}
    assert made == ["idle=False"]

    made = fake_runs(monkeypatch, tmp_path, [FAILED, CONVERGED])
    assert cp.run_chain_decks(tmp_path, {"chain": lambda idle: f"idle={idle}"}) == {"chain": CONVERGED}
    assert made == ["idle=False", "idle=True"]


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    made = fake_runs(monkeypatch, tmp_path, ["error: unknown subckt\n"])
    with pytest.raises(bench_tools.BenchError):
        cp.run_chain_decks(tmp_path, {"chain": lambda idle: f"idle={idle}"})
    assert made == ["idle=False"]


def test_second_failure_is_not_hidden(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, [FAILED, FAILED])
    with pytest.raises(bench_tools.BenchError):
        cp.run_chain_decks(tmp_path, {"chain": lambda idle: f"idle={idle}"})
