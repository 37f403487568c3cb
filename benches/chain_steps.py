import re

import numpy as np

import composition as cp
from bench_tools import BenchError, Session, seconds, states
from pukeko import codes, monotonic, spicelog

STAGES = codes.STAGES

# STEPS
# The sources step by 0.08 LSB and a race is added between two neighbours whose measured skews lie
# more than 0.1 LSB apart, because the skew measured at the chain's inputs wanders from the
# sources' skew by up to 1.1 ps from one race to the next.
STEP_LSB = 0.1  # largest input skew step
SOURCE_STEP_LSB = 0.08
STEPS = 4  # across the predicted transition, 0.16 LSB either side
ADDED = 6  # races added at most, between neighbours or past an end
LATCHES_PAST = 3  # read past the stepped transition

# RACES
# Each race is a transient of its own from the operating point, in one ngspice that keeps the
# parsed circuit and its mismatch draw. A train of races in one transient would have to wait for
# each return edge, which lags the race edge by up to its own time at ss_cold.
CAPTURE_AFTER = 0.6e-9  # q is read this long after the later of the stage's two chain edges
STOP_AFTER = 0.3e-9  # past the last latch read's predicted capture


def stepped_stage(levels, centre_skew, centre_code):
    """The latch whose transition lies nearest the unprobed skew."""
    if not 1 <= centre_code < STAGES:
        raise BenchError(f"the unprobed state reads code {centre_code}, which has no transition on both sides")
    return min((centre_code, centre_code + 1), key=lambda stage: abs(levels[stage - 1] - centre_skew))


def source_skews(predicted, lsb):
    return predicted + lsb * SOURCE_STEP_LSB * (np.arange(STEPS + 1) - STEPS / 2)


def opening_deck(bench, idle=False):
    """The chain alone from kit buffers, parsed and not yet run."""
    text = cp.edge_chain_deck(bench, 0.0, idle=idle)
    return text[:text.index("\n.control")] + "\n.control\necho opened\n.endc\n.end\n"


def race_commands(name, skew, chain, last, vdd, pulses, largest):
    """Commands of one race at source skew fin - sin (s), read at latches 1 to last."""
    fast_at, slow_at = cp.CHAIN_START + max(skew, 0.0), cp.CHAIN_START + max(-skew, 0.0)
    reach = max(chain.fast[last] - chain.fin, chain.slow[last] - chain.sin)
    stop = max(fast_at, slow_at) + reach + CAPTURE_AFTER + STOP_AFTER
    half = f"{vdd / 2:g}"
    read = range(1, last + 1)
    lines = ["delete all", "save v(fin) v(sin) " + " ".join(f"v(q{stage}) v(xchain.f{stage}) v(xchain.s{stage})" for stage in read)]
    for source, at in (("vfast", fast_at), ("vslow", slow_at)):
        fields = list(pulses[source])
        fields[2] = seconds(at)
        lines.append(f"alter @{source}[pulse] = [ {' '.join(fields)} ]")
    lines += [f"echo state {name}", f"tran {seconds(cp.PRINT_STEP)} {seconds(stop)} 0 {seconds(largest)}",
              f"meas tran fin_at when v(fin)={half} rise=1", f"meas tran sin_at when v(sin)={half} rise=1"]
    for stage in read:
        fast_node, slow_node = f"v(xchain.f{stage})", f"v(xchain.s{stage})"
        lines += [f"meas tran f{stage} when {fast_node}={half} rise=1",
                  f"meas tran s{stage} when {slow_node}={half} rise=1",
                  f"let capture = f{stage} + (s{stage} gt f{stage}) * (s{stage} - f{stage}) + {seconds(CAPTURE_AFTER)}",
                  f"meas tran latch{stage} find v(q{stage}) at=$&capture"]
    return lines + ["echo state end", "destroy all"]


def read_race(log, name, last, vdd):
    """Measured input skew fin - sin (s), code, and tap skew at the last latch read of one race."""
    found = states(log, name)
    if list(found) != [name]:
        raise BenchError(f"{name}: states {list(found)} printed")
    values = found[name]
    read = range(1, last + 1)
    try:
        fin, sin = spicelog.need(values, ["fin_at", "sin_at"], name)
        fast = spicelog.need(values, [f"f{stage}" for stage in read], name)
        slow = spicelog.need(values, [f"s{stage}" for stage in read], name)
        volts = spicelog.need(values, [f"latch{stage}" for stage in read], name)
        code = monotonic.read_code(volts, vdd)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    return fin - sin, code, slow[-1] - fast[-1]


def run_races(bench, chain, last, skews, lsb, name, largest=cp.LARGEST_STEP, refine=True, idle=False):
    """Races at the given source skews, with races added where the measured steps are too wide.

    Returns the source skews, measured skews, codes and tap skews in the order they ran.
    """
    text = opening_deck(bench, idle)
    pulses = {source: [f"{bench['vdd']:g}" if field == "{vdd}" else field for field in cp.pulse_fields(text, source)]
              for source in ("vfast", "vslow")}
    session = Session(bench["dir"], name, text)
    records = []

    def race(skew):
        label = f"step{len(records) + 1}"
        log = session.command(race_commands(label, skew, chain, last, bench["vdd"], pulses, largest))
        records.append((skew, *read_race(log, label, last, bench["vdd"])))
        print(f"# {label}: source {skew * 1e12:+.2f} ps, measured {records[-1][1] * 1e12:+.2f} ps, code {records[-1][2]}", flush=True)

    try:
        for skew in skews:
            race(skew)
        added = 0
        while refine and added < ADDED:
            ordered = sorted(records, key=lambda record: record[1])
            codes = [record[2] for record in ordered]
            if all(code == codes[0] for code in codes):
                # Past the end where the transition must lie: above the stepped stage all read it as zero.
                low = codes[0] >= last - LATCHES_PAST
                end = ordered[0][0] if low else ordered[-1][0]
                race(end + (-1 if low else 1) * SOURCE_STEP_LSB * lsb)
                added += 1
                continue
            gaps = [index for index in range(len(ordered) - 1) if ordered[index + 1][1] - ordered[index][1] > STEP_LSB * lsb]
            if not gaps:
                break
            below, above = ordered[gaps[0]], ordered[gaps[0] + 1]
            race((below[0] + above[0]) / 2)
            added += 1
    except BaseException:
        session.abort()
        raise
    session.close()
    sources, measured, found, taps = zip(*records)
    return np.array(sources), np.array(measured), list(found), np.array(taps)


