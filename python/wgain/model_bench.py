# Model bench

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, sigmas
from .gain import measure as measure_gain
from .thd import bin_powers, distortion
from .waves import MeasurementError, parse_number, progress, read_lines, read_wave

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches" / "model"
MODEL_FILE = "model.json"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FAILURE_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"^\s*fatal", re.IGNORECASE),
)


# Deck preparation

def write_deck(name, directory, header, netlist, folder_name=None, values=None):
    folder = directory / (folder_name or name)
    folder.mkdir(parents=True, exist_ok=True)
    text = (TEMPLATES / f"{name}.sp").read_text()
    for key, value in (values or {}).items():
        text = text.replace(f"@{key}@", value)

    # Give d_cosim the project's path, which the logic wrapper leaves to the runner
    logic = folder / "wg_logic.spice"
    if "@LOGIC@" in text:
        logic.write_text((ROOT / "spice" / "wg_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    text = (text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
            .replace("@ROOT@", str(ROOT)).replace("@LOGIC@", str(logic)))
    unfilled = re.search(r"@[A-Z_]+@", text)
    if unfilled:
        raise MeasurementError(f"{name}.sp: {unfilled.group(0)} is not filled in")
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def check_log(folder, log):
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            raise MeasurementError(f"{folder}/run.log: {line.strip()}")


def simulate(name, directory, header, netlist, folder_name=None, values=None):
    folder = write_deck(name, directory, header, netlist, folder_name, values)
    progress("model", f"running {name} in {folder}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{folder}/run.log: ngspice exited with {result.returncode}")
    check_log(folder, log)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    progress("model", f"{folder.name} took {seconds:.1f} s of CPU")
    return folder, seconds


# Readers of the decks' own files

def read_table(path, required):
    """Columns of a wrdata file whose scale is a sweep, not time."""
    lines = read_lines(path, whole_rows=True)
    names = lines[0].split()
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasurementError(f"{path}:1: no column {', '.join(missing)} among {', '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} fields where the header has {len(names)}")
        rows.append([parse_number(token, f"{path}:{number}") for token in tokens])
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_printed(path, required):
    """Values printed by ngspice as 'name = number'."""
    values = {}
    for number, line in enumerate(read_lines(path), start=1):
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        values[name.strip()] = parse_number(value.strip(), f"{path}:{number}")
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


# Block fits

def code_gains(folder):
    """DC gain and S transfer at each of the 32 codes, from the +-200 mV pairs."""
    codes = read_table(folder / "codes.txt", ("v(code)", "v(dif)", "vod", "vs"))
    code = np.rint(codes["v(code)"]).astype(int)
    found = sorted(set(code))
    if found != list(range(32)):
        raise MeasurementError(f"{folder}/codes.txt: codes {found[:3]}... are not 0 to 31")
    gains, follower = [], []
    for value in range(32):
        rows = np.flatnonzero(code == value)
        dif = codes["v(dif)"][rows]
        if len(rows) != 2 or abs(dif[1] - dif[0] - 0.4) > 1e-6:
            raise MeasurementError(f"{folder}/codes.txt: code {value} has no +-200 mV pair")
        gains.append((codes["vod"][rows[1]] - codes["vod"][rows[0]]) / 0.4)
        follower.append((codes["vs"][rows[1]] - codes["vs"][rows[0]]) / 0.4)
    return np.array(gains), follower


def fit_core_dc(folder):
    gains, follower = code_gains(folder)

    transfer = read_table(folder / "transfer.txt", ("v(dif)", "vod"))
    if transfer["v(dif)"].min() > -0.249 or transfer["v(dif)"].max() < 0.249:
        raise MeasurementError(f"{folder}/transfer.txt: the sweep does not reach +-250 mV")
    offset, linear, second, third = model.fit_transfer(transfer["v(dif)"], transfer["vod"])

    common = read_table(folder / "common_mode.txt", ("v(cmo)", "v(dif)", "vod", "vocm"))
    by_level = {}
    for cm, dif, vod in zip(common["v(cmo)"], common["v(dif)"], common["vod"]):
        by_level.setdefault(round(cm, 4), {})[round(dif, 4)] = vod
    levels = sorted(by_level)
    if len(levels) != 3 or any(len(by_level[level]) != 3 for level in levels):
        raise MeasurementError(f"{folder}/common_mode.txt: not three common modes of three inputs")
    cm_gains = [(by_level[level][0.2] - by_level[level][-0.2]) / 0.4 for level in levels]
    span = levels[-1] - levels[0]
    cm_gain = (cm_gains[-1] - cm_gains[0]) / span / cm_gains[1]
    cm_offset = (by_level[levels[-1]][0.0] - by_level[levels[0]][0.0]) / span

    operating = read_printed(folder / "operating.txt", ("unit_ohm", "vcmi_v", "vs_v", "vocm_v"))
    core, fit_error = model.fit_core(np.arange(32), gains, float(np.mean(follower)),
                                     operating["unit_ohm"], second, third)
    core.cm_gain = cm_gain
    core.cm_offset = cm_offset
    figures = {
        "unit_ohm": operating["unit_ohm"],
        "rd_kohm": core.rd / 1e3,
        "rf_fixed_kohm": core.rf_fixed / 1e3,
        "s_conductance_us": core.s_conductance * 1e6,
        **{f"segment{bit}_us": core.segments[bit] * 1e6 for bit in range(model.BITS)},
        "follower_gain": core.follower,
        "follower_spread_pct": (max(follower) - min(follower)) / np.mean(follower) * 100,
        "core_gain_code16": gains[16],
        "core_gain_code0": gains[0],
        "core_gain_code31": gains[31],
        "gain_fit_max_err_pct": fit_error,
        "second_order_per_v": second,
        "third_order_per_v2": third,
        "core_offset_mv": offset * 1e3,
        "gain_cm_pct_per_50mv": cm_gain * 0.05 * 100,
        "offset_cm_mv_per_50mv": cm_offset * 0.05 * 1e3,
        "vcmi_v": operating["vcmi_v"],
    }
    return core, figures


# Step deck sequence: input of sample n, and the code of the phase that amplifies it
STEP_SEQUENCE = ([0.0, 0.2, 0.0, -0.2, 0.0, 0.0, 0.2, 0.0, -0.2, 0.0, 0.25, -0.25, 0.25, 0.0,
                  0.2, 0.0, 0.2, 0.0, -0.2, 0.0, -0.2, 0.0]
                 + [0.2, 0.0, -0.2, 0.0] * 4 + [0.2, 0.0, -0.2])
STEP_CODES = [16] * 22 + [17] * 4 + [18] * 4 + [20] * 4 + [24] * 4 + [15] * 3
STEP_START = 160e-9
HALF_PERIOD = 10e-9
FIT_FROM = 0.5e-9
CALIBRATION_SAMPLES = range(14, 21)
# Samples after one of the other sign, a 1 V step that slews for most of the phase.
# They carry the state but set no fitted parameter.
FULL_SCALE_STEPS = (11, 12)
# First samples after a code change, which the switched gates' charge and the output
# common mode still move at the end of the phase. They set only the code-edge share.
CODE_EDGES = (22, 26, 30, 34, 38)


def step_samples():
    for n, (vid, code) in enumerate(zip(STEP_SEQUENCE, STEP_CODES)):
        channel = 1 + n % 2
        path = "calibration" if n in CALIBRATION_SAMPLES and channel == 1 else "signal"
        yield n, channel, path, vid, code


def fall_times(time, values, level):
    below = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    return time[below] + (values[below] - level) / (values[below] - values[below + 1]) \
        * (time[below + 1] - time[below])


def fit_step(folder, core, supply):
    wave = read_wave(folder / "wave.txt", ("vod", "vocm", "vid", "v(p2e)"))
    time = wave.columns["time"]
    if time[-1] < STEP_START + (len(STEP_SEQUENCE) + 1) * HALF_PERIOD:
        raise MeasurementError(f"{folder}/wave.txt: ends at {time[-1]:g} s, before the last phase")

    # Compare instant: the fall of p2e after each channel 1 amplify phase starts
    falls = fall_times(time, wave.columns["v(p2e)"], supply / 2)
    compare = []
    for n, channel, _, _, _ in step_samples():
        start = STEP_START + (n + 1) * HALF_PERIOD
        after = falls[(falls > start) & (falls < start + HALF_PERIOD + 2e-9)]
        if channel == 1:
            if not after.size:
                raise MeasurementError(f"{folder}/wave.txt: p2e does not fall in phase {n + 1}")
            compare.append(after[0] - start)
    compare_instant = float(np.median(compare))

    # Fit the settling of every amplify phase up to the end of the phase
    # Calibration samples settle with the comparator's front end on the residue, so
    # they get a fit of their own. ph2's fall and the front end then move the residue
    # before the comparator's instant, which the compare shift carries.
    end = model.Timing(compare_instant).end
    segments = {"signal": [], "calibration": []}
    shifts = []
    for n, _, path, _, _ in step_samples():
        if n in FULL_SCALE_STEPS:
            continue
        start = STEP_START + (n + 1) * HALF_PERIOD
        times = np.arange(FIT_FROM, end + 0.01e-9, 0.05e-9)
        output = np.interp(start + times, time, wave.columns["vod"])
        segments[path].append((times, output, float(np.interp(start, time, wave.columns["vod"]))))
        if path == "calibration" and abs(STEP_SEQUENCE[n]) > 0:
            at_end = float(np.interp(start + end, time, wave.columns["vod"]))
            at_compare = float(np.interp(start + compare_instant, time, wave.columns["vod"]))
            shifts.append((at_compare - at_end) / at_end)
    if not shifts:
        raise MeasurementError(f"{folder}/wave.txt: no calibration sample for the compare shift")
    compare_shift = float(np.mean(shifts))
    fits = {path: model.fit_settling(parts) for path, parts in segments.items()}
    errors = {}
    for path, (settling, path_finals, _) in fits.items():
        errors[path] = max(
            abs(float(settling.value(start, final, end)) - float(np.interp(end, times, output)))
            for (times, output, start), final in zip(segments[path], path_finals))
    settling, calibration_settling = fits["signal"][0], fits["calibration"][0]
    remaining = {path: iter(fits[path][1]) for path in fits}
    finals = [None if n in FULL_SCALE_STEPS else next(remaining[path])
              for n, _, path, _, _ in step_samples()]

    # Memory as the settle bench reads it, the same input after an opposite and after a zero sample
    def output_at_end(n):
        return float(np.interp(STEP_START + (n + 1) * HALF_PERIOD + end, time, wave.columns["vod"]))

    memory_step = 1 - output_at_end(12) / output_at_end(10)

    samples = [(channel, path, vid, code, None if n in CODE_EDGES else final)
               for (n, channel, path, vid, code), final in zip(step_samples(), finals)]
    sampling, phase_segments, sampling_rms = model.fit_sampling(samples, core)
    core.phase_segments = phase_segments

    # Fit the code-edge share against the model at a held code
    steady, offsets = model.sampling_outputs(samples, sampling, core)
    edges = list(CODE_EDGES)
    settled = np.array([finals[n] for n in edges]) - offsets[edges]
    core.edge_share = model.fit_edge_share(settled, steady[edges])

    figures = {
        "slew_v_per_ns": settling.slew * 1e-9,
        "tau_ns": settling.tau * 1e9,
        "settle_delay_ns": settling.delay * 1e9,
        "tail_share": settling.tail_share,
        "tail_tau_ns": settling.tail_tau * 1e9,
        "settle_fit_rms": fits["signal"][2],
        "settle_err_end_mv": errors["signal"] * 1e3,
        "cal_slew_v_per_ns": calibration_settling.slew * 1e-9,
        "cal_tau_ns": calibration_settling.tau * 1e9,
        "cal_settle_delay_ns": calibration_settling.delay * 1e9,
        "cal_tail_share": calibration_settling.tail_share,
        "cal_tail_tau_ns": calibration_settling.tail_tau * 1e9,
        "cal_settle_fit_rms": fits["calibration"][2],
        "cal_settle_err_end_mv": errors["calibration"] * 1e3,
        "compare_shift_pct": compare_shift * 100,
        "compare_ns": compare_instant * 1e9,
        "transfer_ch1": sampling.signal[0].transfer,
        "transfer_ch2": sampling.signal[1].transfer,
        "transfer_cal": sampling.calibration.transfer,
        "offset_ch1_mv": sampling.signal[0].offset * 1e3,
        "offset_ch2_mv": sampling.signal[1].offset * 1e3,
        "memory_pct": sampling.memory * 100,
        "memory_step_pct": memory_step * 100,
        "sampling_fit_rms_mv": sampling_rms,
        "edge_share_pct": core.edge_share * 100,
        **{f"phase_segment{bit}_us": phase_segments[bit] * 1e6 for bit in model.SLOW_BITS},
    }
    return settling, calibration_settling, sampling, compare_instant, compare_shift, figures


# Comparator sweeps, offsets from the compare level of each polarity
COMPARE_LEVEL = 0.4
COARSE_OFFSETS = (-0.010, -0.005, 0.0, 0.005, 0.010)
FINE_STEP = 0.001
PERIOD = 20e-9
RESIDUE_START = 10.6e-9
RESIDUE_END = 21.0e-9
RESIDUE_EDGE = 0.2e-9
FIRST_READY = 30.55e-9


def residue_levels(offsets):
    """Residue of each period, polarity 0 then 1, from each polarity's offsets."""
    return ([-COMPARE_LEVEL + offset for offset in offsets[0]]
            + [COMPARE_LEVEL + offset for offset in offsets[1]])


def comparator_values(offsets):
    """Deck fields for one sweep: residue sources, polarity change and stop time."""
    if len(offsets[0]) != len(offsets[1]) or not offsets[0]:
        raise MeasurementError(f"comparator sweep {offsets} needs one list of levels a polarity, "
                               f"of equal length")
    levels = residue_levels(offsets)
    sides = {"RESIDUE_P": [(0.0, 0.9)], "RESIDUE_N": [(0.0, 0.9)]}
    for period, level in enumerate(levels):
        start = RESIDUE_START + period * PERIOD
        end = RESIDUE_END + period * PERIOD
        for key, sign in (("RESIDUE_P", 1), ("RESIDUE_N", -1)):
            held = 0.9 + sign * level / 2
            sides[key] += [(start, 0.9), (start + RESIDUE_EDGE, held), (end, held),
                           (end + RESIDUE_EDGE, 0.9)]
    values = {key: "\n+ ".join(" ".join(f"{time:.6e} {value:.6f}" for time, value in points[k:k + 4])
                               for k in range(0, len(points), 4))
              for key, points in sides.items()}
    change = 10.7e-9 + len(offsets[0]) * PERIOD
    values["POLARITY_START"] = f"{change:.6e}"
    values["POLARITY_END"] = f"{change + 0.1e-9:.6e}"
    values["PERIODS"] = str(len(levels))
    values["STOP"] = f"{FIRST_READY + (len(levels) - 1) * PERIOD + 0.45e-9:.6e}"
    return values


def read_comparator(folder, offsets, supply):
    """Decision and latch input of every period of one sweep, by polarity."""
    wave = read_wave(folder / "wave.txt", ("v(dec)", "v(clkc)", "latch", "vod"))
    time = wave.columns["time"]
    clock = wave.columns["v(clkc)"]
    levels = residue_levels(offsets)
    decisions, latches = [], []
    for period, level in enumerate(levels):
        ready = FIRST_READY + PERIOD * period

        # Check the held level 1.5 ns before the residue ends, ahead of the kick
        # that the fall of ph2 and p2e gives it
        held = wave.at("vod", RESIDUE_END + period * PERIOD - 1.5e-9, f"{folder}/wave.txt")
        if abs(held - level) > 0.1e-3:
            raise MeasurementError(
                f"{folder}/wave.txt: period {period} holds {held * 1e3:.2f} mV, "
                f"not the sweep's {level * 1e3:.2f} mV")

        rising = np.flatnonzero((time[:-1] > ready - PERIOD) & (time[:-1] < ready)
                                & (clock[:-1] < supply / 2) & (clock[1:] >= supply / 2))
        if not rising.size:
            raise MeasurementError(f"{folder}/wave.txt: clkc does not rise in period {period}")
        fire = time[rising[0]]

        # Refuse an output between the rails, which is no decision
        output = wave.at("v(dec)", ready - 0.1e-9, f"{folder}/wave.txt")
        if 0.2 * supply < output < 0.8 * supply:
            raise MeasurementError(
                f"{folder}/wave.txt: dec is {output:.3f} V in period {period}, no decision")
        decisions.append(int(output > supply / 2))
        latches.append(wave.at("latch", fire - 0.2e-9, f"{folder}/wave.txt"))
    count = len(offsets[0])
    return ((decisions[:count], decisions[count:]), (latches[:count], latches[count:]))


def bracket(offsets, decisions, polarity):
    """Index of the last offset that decides 0, where the decisions change once from 0 to 1."""
    shown = f"polarity {polarity} decisions {list(decisions)} at " \
            f"{', '.join(f'{offset * 1e3:+g}' for offset in offsets)} mV from the compare level"
    if len(decisions) != len(offsets) or any(bit not in (0, 1) for bit in decisions):
        raise MeasurementError(f"{shown}: not one decision of 0 or 1 a level")
    if all(bit == decisions[0] for bit in decisions):
        raise MeasurementError(f"{shown}: no threshold inside the bracket")
    changes = [k for k in range(len(decisions) - 1) if decisions[k] != decisions[k + 1]]
    if len(changes) != 1 or decisions[0] != 0:
        raise MeasurementError(f"{shown}: they do not change once from 0 to 1")
    return changes[0]


def fine_offsets(coarse, index):
    """Levels a fine step apart strictly inside the coarse bracket found."""
    low, high = coarse[index], coarse[index + 1]
    count = int(round((high - low) / FINE_STEP))
    return [low + k * (high - low) / count for k in range(1, count)]


def threshold(offsets, decisions, latches, polarity):
    """Threshold on the residue, placed where the latch input crosses zero between
    the two levels at which the decision changes."""
    index = bracket(offsets, decisions, polarity)
    low, high = latches[index], latches[index + 1]
    if not low > 0 > high:
        raise MeasurementError(
            f"polarity {polarity} latch input {low:g}, {high:g} V at "
            f"{offsets[index] * 1e3:+g} and {offsets[index + 1] * 1e3:+g} mV "
            f"does not change sign with the decision")
    offset = offsets[index] + (offsets[index + 1] - offsets[index]) * low / (low - high)
    return (COMPARE_LEVEL if polarity else -COMPARE_LEVEL) + offset


def fit_comparator(coarse, fine):
    """Thresholds from a coarse and a fine sweep, each (offsets, decisions, latches) by polarity.
    The fine sweep's levels lie inside the coarse bracket, whose ends close its grid."""
    thresholds = []
    for polarity in (0, 1):
        coarse_offsets, coarse_decisions, coarse_latches = (part[polarity] for part in coarse)
        fine_levels, fine_decisions, fine_latches = (part[polarity] for part in fine)
        index = bracket(coarse_offsets, coarse_decisions, polarity)
        expected = fine_offsets(coarse_offsets, index)
        if not np.allclose(fine_levels, expected, rtol=0, atol=1e-7):
            raise MeasurementError(
                f"polarity {polarity} fine levels {fine_levels} are not those of the "
                f"coarse bracket {coarse_offsets[index]:+g} to {coarse_offsets[index + 1]:+g} V")
        offsets = [coarse_offsets[index], *fine_levels, coarse_offsets[index + 1]]
        decisions = [coarse_decisions[index], *fine_decisions, coarse_decisions[index + 1]]
        latches = [coarse_latches[index], *fine_latches, coarse_latches[index + 1]]
        thresholds.append(threshold(offsets, decisions, latches, polarity))
    comparator = model.Comparator(tuple(thresholds))
    figures = {
        "threshold_pol0_mv": thresholds[0] * 1e3,
        "threshold_pol1_mv": thresholds[1] * 1e3,
        "comparator_offset_mv": comparator.offset * 1e3,
    }
    return comparator, figures


def run_comparator(directory, header, netlist, supply, cpu):
    """Coarse sweep over the bracket, then a fine sweep inside the step where it changes."""
    coarse_offsets = (list(COARSE_OFFSETS), list(COARSE_OFFSETS))
    folder, cpu["comparator_coarse"] = simulate(
        "comparator", directory, header, netlist, "comparator_coarse",
        comparator_values(coarse_offsets))
    decisions, latches = read_comparator(folder, coarse_offsets, supply)

    # Fine sweep inside each polarity's coarse bracket
    indices = [bracket(COARSE_OFFSETS, decisions[polarity], polarity) for polarity in (0, 1)]
    fine = tuple(fine_offsets(COARSE_OFFSETS, index) for index in indices)
    progress("model", "comparator brackets " + ", ".join(
        f"{COARSE_OFFSETS[index] * 1e3:+g} to {COARSE_OFFSETS[index + 1] * 1e3:+g} mV"
        for index in indices))
    folder, cpu["comparator_fine"] = simulate(
        "comparator", directory, header, netlist, "comparator_fine", comparator_values(fine))
    fine_decisions, fine_latches = read_comparator(folder, fine, supply)
    return fit_comparator((coarse_offsets, decisions, latches), (fine, fine_decisions, fine_latches))


def fit_noise(folder, gain):
    core = read_printed(folder / "core_noise.txt", ("onoise_total",))
    sampler = read_printed(folder / "sampler_noise.txt", ("onoise_total",))
    resistors = [value for name, value in core.items()
                 if name.startswith("onoise_total_r.") and name.endswith(("rbody", "rhead"))]
    if not resistors:
        raise MeasurementError(f"{folder}/core_noise.txt: no resistor makes noise")
    resistor_share = float(np.sum(np.square(resistors)) / core["onoise_total"]**2)
    noise = model.Noise(core["onoise_total"] / gain, sampler["onoise_total"])
    figures = {
        "noise_core_uv": noise.core_input * 1e6,
        "noise_sampler_uv": noise.sampler * 1e6,
        "noise_input_uv": noise.total * 1e6,
        "noise_resistor_share_pct": resistor_share * 100,
    }
    return noise, figures


# Transistor calibration

def transistor_calibration(folder, supply):
    measured = measure_gain(folder)
    figures = dict(measured)
    wave = read_wave(folder / "wave.txt", ("code", "v(done)", "v(xdut.pol)", "v(xdut.dec)"))
    time = wave.columns["time"]
    done = np.flatnonzero(wave.columns["v(done)"] > supply / 2)
    polarity = np.flatnonzero(wave.columns["v(xdut.pol)"] > supply / 2)
    if not done.size or not polarity.size:
        raise MeasurementError(f"{folder}/wave.txt: calibration did not finish")
    done_at = time[done[0]]
    pol_at = time[polarity[0]]

    # Results of the searches, as main reads them
    def code_at(instant):
        return int(round(float(np.interp(instant, time, wave.columns["code"]))))

    code_a = code_at(pol_at + 5e-9)
    last_decision = float(np.interp(done_at - 1e-9, time, wave.columns["v(xdut.dec)"]))
    code_b = code_at(done_at - 15e-9) - (last_decision < supply / 2)
    code = code_at(time[-1])
    gains = [value for name, value in measured if name == "gain"]
    return {
        "gain": float(np.mean(gains)),
        "gain_ch1": figures["gain_ch1"],
        "gain_ch2": figures["gain_ch2"],
        "code": code,
        "code_a": code_a,
        "code_b": code_b,
        "done_ns": done_at * 1e9,
    }


# Bench

def run(directory, header, netlist, supply):
    cpu = {}

    folder, cpu["core_dc"] = simulate("core_dc", directory, header, netlist)
    core, figures = fit_core_dc(folder)

    folder, cpu["noise"] = simulate("noise", directory, header, netlist)
    noise, noise_figures = fit_noise(folder, core.gain(model.CODE_MID))
    figures.update(noise_figures)

    comparator, comparator_figures = run_comparator(directory, header, netlist, supply, cpu)
    figures.update(comparator_figures)

    folder, cpu["step"] = simulate("step", directory, header, netlist)
    settling, calibration_settling, sampling, compare, shift, step_figures = fit_step(
        folder, core, supply)
    figures.update(step_figures)

    # Calibrate the model
    amplifier = model.Model(core, sampling, settling, model.Timing(compare, compare_shift=shift),
                            comparator, noise, calibration_settling)
    code, searches, gain, gains = amplifier.calibrated_gain()
    (directory / MODEL_FILE).write_text(json.dumps(model.to_dict(amplifier), indent=1) + "\n")
    progress("model", f"model calibration: searches {searches}, code {code}, gain {gain:.5f}")

    # Calibrate the transistors
    folder, cpu["calibration"] = simulate("calibration", directory, header, netlist)
    transistor = transistor_calibration(folder, supply)
    progress("model", f"transistor calibration: searches {transistor['code_a']}, "
                      f"{transistor['code_b']}, code {transistor['code']}, gain {transistor['gain']:.5f}")

    results = {
        "gain_delta_pp": 100 * abs(gain - transistor["gain"]) / 2,
        "gain_model": gain,
        "gain_transistor": transistor["gain"],
        "gain_model_ch1": gains[1],
        "gain_model_ch2": gains[2],
        "gain_transistor_ch1": transistor["gain_ch1"],
        "gain_transistor_ch2": transistor["gain_ch2"],
        "code_model": code,
        "code_transistor": transistor["code"],
        "code_a_model": searches[0],
        "code_b_model": searches[1],
        "code_a_transistor": transistor["code_a"],
        "code_b_transistor": transistor["code_b"],
        "gain_model_at_transistor_code": float(np.mean(list(amplifier.pair_gains(
            transistor["code"]).values()))),
    }
    results.update(figures)
    results.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    results["cpu_total_s"] = sum(cpu.values())
    results["ngspice_runs"] = len(cpu)
    return results


# Records made outside CI from saved model parameters

SPECTRUM_POINTS = 1024
SPECTRUM_BIN = 463
SPECTRUM_PEAK = 0.25
SEED = 1
DRAWS = 1000

def load_model(folder):
    path = Path(folder) / MODEL_FILE
    try:
        values = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    return model.from_dict(values)


def spectrum_record(amplifier):
    code, _, _ = amplifier.calibrate()
    index = np.arange(SPECTRUM_POINTS)
    inputs = SPECTRUM_PEAK * np.sin(2 * np.pi * SPECTRUM_BIN * index / SPECTRUM_POINTS)

    # Settle the memory and the output with one record ahead of the one kept
    outputs = amplifier.record(code, np.concatenate([inputs, inputs]),
                               np.random.default_rng(SEED))[SPECTRUM_POINTS:]
    return code, outputs


def spectrum(amplifier):
    code, outputs = spectrum_record(amplifier)
    thd_db, harmonics = distortion(outputs, SPECTRUM_BIN, "model spectrum")
    power = bin_powers(outputs)
    signal = power[SPECTRUM_BIN]
    image = power[SPECTRUM_POINTS // 2 - SPECTRUM_BIN]
    rest = np.sum(power[1:]) - signal
    fundamental = np.abs(np.fft.rfft(outputs)[SPECTRUM_BIN]) / (SPECTRUM_PEAK * SPECTRUM_POINTS / 2)
    return {
        "code": code,
        "thd_db": thd_db,
        "sndr_db": 10 * np.log10(signal / rest),
        "image_dbc": 10 * np.log10(max(image, 1e-30) / signal),
        "gain_at_bin": fundamental,
        **{f"hd{harmonic}_dbc": level for harmonic, level in harmonics.items()},
    }


def records(kind, folders, output):
    rows = []
    table = None
    if kind == "yield":
        try:
            table = sigmas.load()
        except MeasurementError as error:
            print(f"model: error: {error}", file=sys.stderr)
            return 1
    for folder in folders:
        corner = Path(folder).name
        try:
            amplifier = load_model(folder)
            if kind == "spectrum":
                rows.append((corner, spectrum(amplifier), None))
            else:
                if corner not in table:
                    raise MeasurementError(f"{folder}: no mismatch sigmas for corner {corner} "
                                           f"in {sigmas.OUTPUT.relative_to(ROOT)}")
                counts, worst, code_error = model.calibration_yield(amplifier, table[corner],
                                                                    DRAWS, SEED)
                rows.append((corner, {"end_codes": counts["end_codes"],
                                      "outside": counts["outside"], "lowest": worst[0],
                                      "highest": worst[1], "code_error": code_error,
                                      **table[corner]}, None))
        except (MeasurementError, model.ModelError) as error:
            rows.append((corner, None, str(error)))
        progress("model", f"{kind} at {corner}: {rows[-1][1] or rows[-1][2]}")
    Path(output).write_text(record_text(kind, rows))
    return 1 if any(problem for *_, problem in rows) else 0


def record_text(kind, rows):
    if kind == "spectrum":
        lines = [
            "# Model spectrum, 1024 interleaved points",
            "",
            "The behavioural model of the residue amplifier takes its parameters from the block "
            "simulations of the model bench at each corner. This record calibrates it, then runs "
            f"a coherent interleaved record of {SPECTRUM_POINTS} points of a "
            f"{SPECTRUM_PEAK * 1e3:.0f} mV peak differential sine at bin {SPECTRUM_BIN}, with the "
            "one-sample memory and the input-referred noise of the .noise estimate (fixed seed), "
            "and reads each output at the end of its amplify phase. The figures are the model's.",
            "",
            "The settling model is fitted to the end of steps of at most 0.5 V, weighted towards "
            "their tails, so its slew rate is not that of a full-scale step. Where its slew rate "
            "and delay do not let a step of about 1 V settle within the phase, the record's "
            "distortion and gain at the bin are the settling model's and not the circuit's, and "
            "the thd bench on the transistors is the figure to use.",
            "",
            "| Corner | Code | THD (dB) | SNDR (dB) | Interleaving image (dBc) | Gain at the bin |",
            "|---|---|---|---|---|---|",
        ]
        for corner, values, problem in rows:
            if problem:
                lines.append(f"| {corner} | failed: {problem} | | | | |")
            else:
                lines.append(f"| {corner} | {values['code']} | {values['thd_db']:.1f} | "
                             f"{values['sndr_db']:.1f} | {values['image_dbc']:.1f} | "
                             f"{values['gain_at_bin']:.4f} |")
    else:
        lines = [
            "# Model calibration yield over mismatch",
            "",
            f"The behavioural model of each corner is calibrated for {DRAWS} fixed-seed draws of "
            "mismatch: a core gain factor, an output offset and a comparator offset, each "
            "Gaussian. The sigmas are those of python/wgain/model_sigmas.json, which "
            "`make model-sigmas` generates from the mismatch records (untrimmed gain and output "
            "offset at zero input over the untrim bench's samples, the comparator offset "
            "record) and which names the corner that each corner without a record borrows "
            "from. A part fails when its "
            "calibrated gain is outside 2 +-1.5%, and the code error is the final code against "
            "the code whose gain is nearest 2 on the part's own curve. The figures are the model's.",
            "The model carries no mismatch of the trim segments, the sampling capacitors or the "
            "settling. Its trim-code edge is one share of the output for every code change, "
            "fitted to the step deck's code edges.",
            "",
            "| Corner | Gain sigma, % | Output offset sigma, mV | Comparator offset sigma, mV | "
            "Searches at 0 or 31 | Outside 2 +-1.5% | Lowest gain | Highest gain | "
            "Worst code error |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for corner, values, problem in rows:
            if problem:
                lines.append(f"| {corner} | failed: {problem} | | | | | | | |")
            else:
                lines.append(f"| {corner} | {values['gain'] * 100:.2f} | "
                             f"{values['output_offset'] * 1e3:.2f} | "
                             f"{values['comparator_offset'] * 1e3:.2f} | "
                             f"{values['end_codes']} | {values['outside']} | "
                             f"{values['lowest']:.4f} | {values['highest']:.4f} | "
                             f"{values['code_error']} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments

    # Records from saved parameters: KIND OUTPUT FOLDER...
    if arguments:
        if len(arguments) < 3 or arguments[0] not in ("spectrum", "yield"):
            print("usage: python3 -m wgain.model_bench [spectrum|yield OUTPUT FOLDER...]",
                  file=sys.stderr)
            return 2
        return records(arguments[0], arguments[2:], arguments[1])

    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        results = run(directory, header, netlist, supply)
        for name, value in results.items():
            if not np.isfinite(value):
                raise MeasurementError(f"{name} is {value}, not a number")
    except (MeasurementError, model.ModelError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
