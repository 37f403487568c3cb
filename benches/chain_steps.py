import re

import numpy as np

import composition as cp
from bench_tools import BenchError, run_decks, seconds, states
from pukeko import codes, monotonic, spicelog

STAGES = codes.STAGES

# STEPS
# The sources step by about half the largest step, because the skew measured at the chain's inputs
# wanders from the sources' skew by up to 0.9 ps from one race to the next at tt.
STEP_LSB = 0.1  # largest input skew step
SOURCE_STEP_LSB = 0.055
STEPS = 12  # across the predicted transition, 0.33 LSB either side
LATCHES_PAST = 3  # read past the stepped transition

# RACE TRAIN
# The return edge runs on the elements' small pull-ups, and its speed against the race edge moves
# with the corner. At ff_hot a 0.4 ns input pulse died in the lag elements, and at ss_cold the
# return lags by about 1.0 of the race edge's own time (0.55 at tt), where a period of 0.8 of it
# let the second race run into the first one's return at stage 28. So the inputs return only once
# the last latch read has been captured, and the next test edge waits until the return has passed
# that latch. Latches further on are not raced again, since the next race edge swallows the return there.
EDGE = 100e-12  # source rise and fall
RETURN_AFTER = 0.4e-9  # after the last latch read is captured
RETURN_LAG = 1.3  # of the race edge's time to the last latch read
RECOVERY = 0.5e-9
CAPTURE_AFTER = 0.6e-9  # q is read this long after the later of the stage's two chain edges
STOP_AFTER = 0.8e-9  # past the last race's predicted capture
DRIFT = 0.2e-9  # largest move of a stage's delay from the first race, else a race was swallowed


def stepped_stage(levels, centre_skew, centre_code):
    """The latch whose transition lies nearest the unprobed skew."""
    if not 1 <= centre_code < STAGES:
        raise BenchError(f"the unprobed state reads code {centre_code}, which has no transition on both sides")
    return min((centre_code, centre_code + 1), key=lambda stage: abs(levels[stage - 1] - centre_skew))


def source_skews(predicted, lsb):
    return predicted + lsb * SOURCE_STEP_LSB * (np.arange(STEPS + 1) - STEPS / 2)


def train_timing(chain, last, skews):
    """Input pulse width, period of the race train and the time from a chain input to the last latch read (s)."""
    reach = max(chain.fast[last] - chain.fin, chain.slow[last] - chain.sin)
    width = float(np.max(np.abs(skews))) + reach + CAPTURE_AFTER + RETURN_AFTER
    return width, width + RETURN_LAG * reach + RECOVERY, reach


def pwl(edges, vdd):
    """A PWL source text for (rise, return) pairs of times (s)."""
    points = ["0 0"]
    for rise, back in edges:
        points += [f"{rise:.9g} 0", f"{rise + EDGE:.9g} {vdd:g}", f"{back:.9g} {vdd:g}", f"{back + EDGE:.9g} 0"]
    return f"pwl({' '.join(points)})"


def steps_deck(bench, skews, chain, last, largest=cp.LARGEST_STEP):
    """The chain alone from kit buffers, raced once at each source skew (s) in one transient."""
    width, period, reach = train_timing(chain, last, skews)
    starts = cp.CHAIN_START + period * np.arange(len(skews))
    fast = [(start + max(skew, 0.0), start + width) for start, skew in zip(starts, skews)]
    slow = [(start + max(-skew, 0.0), start + width) for start, skew in zip(starts, skews)]
    stop = starts[-1] + max(np.abs(skews)) + reach + CAPTURE_AFTER + STOP_AFTER

    text = cp.edge_chain_deck(bench, 0.0)
    text = text[:text.index("\n.control")]
    for source, edges in (("vfast", fast), ("vslow", slow)):
        text, count = re.subn(rf"(?m)^({source}\s+\S+\s+\S+\s+)pulse\([^)]*\)", lambda match: match[1] + pwl(edges, bench["vdd"]), text)
        if count != 1:
            raise BenchError(f"the chain deck has {count} sources named {source}")

    half = f"{bench['vdd'] / 2:g}"
    read = range(1, last + 1)
    saved = " ".join(f"v(q{stage}) v(xchain.f{stage}) v(xchain.s{stage})" for stage in read)
    lines = [".control", f"save v(fin) v(sin) {saved}",
             f"tran {seconds(cp.PRINT_STEP)} {seconds(stop)} 0 {seconds(largest)}"]
    for race in range(1, len(skews) + 1):
        lines += [f"echo state step{race}", f"meas tran fin_at when v(fin)={half} rise={race}",
                  f"meas tran sin_at when v(sin)={half} rise={race}"]
        for stage in read:
            fast_node, slow_node = f"v(xchain.f{stage})", f"v(xchain.s{stage})"
            lines += [f"meas tran f{stage} when {fast_node}={half} rise={race}",
                      f"meas tran s{stage} when {slow_node}={half} rise={race}",
                      f"let capture = f{stage} + (s{stage} gt f{stage}) * (s{stage} - f{stage}) + {seconds(CAPTURE_AFTER)}",
                      f"meas tran latch{stage} find v(q{stage}) at=$&capture",
                      f"meas tran fh{stage} find {fast_node} at=$&capture",
                      f"meas tran sh{stage} find {slow_node} at=$&capture"]
        lines.append("echo state end")
    return text + "\n" + "\n".join(lines + [".endc", ".end"]) + "\n", period


def read_steps(log, name, count, last, vdd):
    """Measured input skews fin - sin (s), codes, and the tap skew at the last latch read of each race."""
    found = states(log, name)
    wanted = [f"step{race}" for race in range(1, count + 1)]
    if list(found) != wanted:
        raise BenchError(f"{name}: states {list(found)} printed, {wanted} expected")
    read = range(1, last + 1)
    skews, found_codes, delays, taps = [], [], [], []
    for race in wanted:
        values = found[race]
        try:
            fin, sin = spicelog.need(values, ["fin_at", "sin_at"], race)
            fast = np.array(spicelog.need(values, [f"f{stage}" for stage in read], race))
            slow = np.array(spicelog.need(values, [f"s{stage}" for stage in read], race))
            held = np.array(spicelog.need(values, [f"fh{stage}" for stage in read] + [f"sh{stage}" for stage in read], race))
            volts = spicelog.need(values, [f"latch{stage}" for stage in read], race)
            code = monotonic.read_code(volts, vdd)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
        if np.any(held < vdd / 2):
            raise BenchError(f"{name}: {race}: a return edge reached a latch read before its capture")
        skews.append(fin - sin)
        found_codes.append(code)
        delays.append(np.concatenate([fast - fin, slow - sin]))
        taps.append(slow[-1] - fast[-1])

    # A race edge that ran into the previous return would move its stage delays by most of a period.
    moved = np.max(np.abs(np.array(delays) - delays[0]))
    if moved > DRIFT:
        raise BenchError(f"{name}: a stage delay moved by {moved * 1e12:.0f} ps from the first race")
    return np.array(skews), found_codes, np.array(taps)
