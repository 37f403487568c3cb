from dataclasses import dataclass

import numpy as np

from .checks import finite_array, finite_number
from .codes import STAGES


@dataclass(frozen=True)
class ChainRun:
    """One chain transient: its input crossings and the stage output crossings 0..64 of both chains (s)."""

    fin: float
    sin: float
    fast: np.ndarray
    slow: np.ndarray
    done: float = None  # when done rose, if the run read it


def chain_run(fin, sin, fast, slow, done=None):
    """A checked ChainRun. Stage times must rise along each chain and follow their own input."""
    fin, sin = finite_number(fin, "fin"), finite_number(sin, "sin")
    if done is not None:
        done = finite_number(done, "done")
    fast, slow = finite_array(fast, "fast stage times"), finite_array(slow, "slow stage times")
    if fast.size != STAGES + 1 or slow.size != STAGES + 1:
        raise ValueError(f"expected {STAGES + 1} stage times per chain, got {fast.size} and {slow.size}")
    if np.any(np.diff(fast) <= 0) or np.any(np.diff(slow) <= 0):
        raise ValueError("stage times do not rise along the chain")
    if not (fast[0] > fin and slow[0] > sin):
        raise ValueError("a chain's first stage crossed before its input")
    if done is not None and not done > max(fast[-1], slow[-1]):
        raise ValueError("done rose before both edges left the last stage")
    return ChainRun(fin, sin, fast, slow, done)


def input_skew(fin, sin):
    """Chain input skew fin - sin (s). Positive when the L1 edge is late, which raises the code."""
    return finite_number(fin, "fin") - finite_number(sin, "sin")


def stage_lsbs(run):
    """LSB of stages 1..64 (s): the slow element's delay less the fast one's."""
    return np.diff(run.slow) - np.diff(run.fast)


def tap_skews(run, fin=None, sin=None):
    """Skew S_k - F_k (s) at stages 0..64 for a state whose chain inputs cross at fin and sin.

    Each chain is shifted by its own input's move from the chain run, so a later fin lowers every skew.
    Without fin and sin the chain run's own skews come back.
    """
    fin = run.fin if fin is None else finite_number(fin, "fin")
    sin = run.sin if sin is None else finite_number(sin, "sin")
    return (run.slow + (sin - run.sin)) - (run.fast + (fin - run.fin))


def transitions(run, offsets):
    """Input skew fin - sin (s) at which latches 1..64 turn from 1 to 0.

    Latch k reads 1 (the L1 edge first) while S_k - F_k exceeds its decision offset o_k, taken as a
    skew of the same tap nodes.
    """
    offsets = finite_array(offsets, "decision offsets")
    if offsets.size != STAGES:
        raise ValueError(f"expected {STAGES} decision offsets, got {offsets.size}")
    return input_skew(run.fin, run.sin) + tap_skews(run)[1:] - offsets


def code(levels, fin, sin):
    """Thermometer code for chain inputs fin and sin: the number of latches before the first one."""
    levels = finite_array(levels, "transitions")
    if levels.size != STAGES:
        raise ValueError(f"expected {STAGES} transitions, got {levels.size}")
    ones = np.flatnonzero(input_skew(fin, sin) < levels)
    return int(ones[0]) if ones.size else STAGES


def window(crossing, before=2, after=3):
    """Stages around a crossing stage, clipped to 1..64."""
    crossing = int(crossing)
    return np.arange(max(1, crossing - before), min(STAGES, crossing + after) + 1)


def crossing_stage(skews):
    """First stage 1..64 whose skew S_k - F_k is positive (65 when none), where the latches turn."""
    skews = finite_array(skews, "skews")
    if skews.size != STAGES + 1:
        raise ValueError(f"expected {STAGES + 1} skews, got {skews.size}")
    positive = np.flatnonzero(skews[1:] > 0)
    return int(positive[0]) + 1 if positive.size else STAGES + 1


def skew_error(predicted, measured, stages):
    """Largest |predicted - measured| (s) of the skews S_k - F_k over the given stages."""
    predicted = finite_array(predicted, "predicted skews")
    measured = finite_array(measured, "measured skews")
    if predicted.size != STAGES + 1 or measured.size != STAGES + 1:
        raise ValueError(f"expected {STAGES + 1} skews each, got {predicted.size} and {measured.size}")
    stages = np.asarray(stages, dtype=int)
    if stages.size == 0 or np.any((stages < 0) | (stages > STAGES)):
        raise ValueError("stages must be a non-empty set within 0..64")
    return float(np.max(np.abs(predicted[stages] - measured[stages])))
