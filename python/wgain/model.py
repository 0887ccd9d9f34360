# Residue amplifier model

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import least_squares

CODES = np.arange(32)
BITS = 5
CODE_MID = 16
GAIN_LEVEL = 0.2
CALIBRATION_INPUT = 0.2
PAIR_SEQUENCE = (0.0, 0.2, 0.0, -0.2, 0.0, 0.0, 0.2, 0.0, -0.2)
RD_UNITS = 7
RF_UNITS = 9
SETTLING_FLOOR = 0.5e-3
# Segments whose conductance at the end of an amplify phase is fitted apart from DC
SLOW_BITS = (0, 1, 2, 3, 4)


class ModelError(Exception):
    pass


def code_bits(code):
    """Bit k of each code, as a (codes, 5) array with bit 0 first."""
    code = np.asarray(code)
    return (code[..., None] >> np.arange(BITS)) & 1


# Gain against code

@dataclass
class Core:
    """Local-feedback amplifier: follower onto S, RD and any conductance at S
    against RF in parallel with the trim segments.

    edge_share is the relative change of the settled output in the first amplify
    phase after a code change, while the switched gates' charge and the output
    common mode still recover.
    """
    rd: float
    rf_fixed: float
    s_conductance: float
    segments: np.ndarray
    follower: float
    second_order: float = 0.0
    third_order: float = 0.0
    cm_gain: float = 0.0
    cm_offset: float = 0.0
    phase_segments: np.ndarray = None
    edge_share: float = 0.0

    def feedback_conductance(self, code, phase=False):
        segments = self.segments
        if phase and self.phase_segments is not None:
            segments = self.phase_segments
        return 1 / self.rf_fixed + code_bits(code) @ np.asarray(segments)

    def gain(self, code, common_mode=0.0, phase=False):
        """Gain at +-200 mV across the amplifier input, at a given code.

        phase selects the segment conductances at the end of an amplify phase in
        place of the DC ones.
        """
        resistive = 1 + (1 / self.rd + self.s_conductance) / self.feedback_conductance(code, phase)
        return self.follower * resistive * (1 + self.cm_gain * common_mode)

    def output(self, code, x, common_mode=0.0, phase=False):
        """Differential output for x across the amplifier input, no offset."""
        linear = self.gain(code, common_mode, phase) / (1 + self.third_order * GAIN_LEVEL**2)
        return linear * (x + self.second_order * x**2 + self.third_order * x**3) \
            + self.cm_offset * common_mode


def fit_core(codes, gains, follower, unit_ohm, second_order=0.0, third_order=0.0):
    """Fit the S conductance and the five segment conductances to the gain at each code.

    RD and RF's fixed part are taken as their unit counts times the unit resistance at
    the corner, and the follower's transfer is measured apart at S, so every
    remaining parameter is a conductance.
    """
    codes = np.asarray(codes)
    gains = np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or len(codes) < BITS + 2:
        raise ModelError(f"gain against code needs at least {BITS + 2} codes, got {len(codes)}")
    if not np.all(np.isfinite(gains)) or np.any(gains <= follower):
        raise ModelError("gain against code holds a value at or below the follower's transfer")
    rd = RD_UNITS * unit_ohm
    rf_fixed = RF_UNITS * unit_ohm

    # Solve the linear form first
    # 1/(G/a - 1) = (1/RF + sum b g) / (1/RD + gS) is linear in the conductances.
    inverse = 1 / (gains / follower - 1)
    design = np.column_stack([np.ones(len(codes)), code_bits(codes)])
    coefficients, *_ = np.linalg.lstsq(design, inverse, rcond=None)
    s_total = (1 / rf_fixed) / coefficients[0]
    start = np.concatenate([[s_total - 1 / rd], coefficients[1:] * s_total])

    # Refine on the gain itself
    def residual(values):
        core = Core(rd, rf_fixed, values[0], values[1:], follower)
        return core.gain(codes) / gains - 1

    scale = 1 / rd
    result = least_squares(lambda values: residual(values * scale), start / scale)
    values = result.x * scale
    core = Core(rd, rf_fixed, values[0], values[1:], follower, second_order, third_order)
    error = core.gain(codes) / gains - 1
    return core, float(np.max(np.abs(error)) * 100)


def fit_transfer(x, y):
    """Relative second- and third-order terms of y against x, with offset and linear term."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 6:
        raise ModelError(f"the transfer needs at least 6 points, got {len(x)}")
    a3, a2, a1, a0 = np.polyfit(x, y, 3)
    if a1 <= 0:
        raise ModelError(f"the transfer's linear term is {a1:g}, not positive")
    return a0, a1, a2 / a1, a3 / a1


# Settling

@dataclass
class Settling:
    """Slew at a fixed rate until the error is slew times tau, then settle linearly
    with time constant tau, a share of the error decaying with the slower tail."""
    slew: float
    tau: float
    delay: float
    tail_share: float = 0.0
    tail_tau: float = 1e-9

    def value(self, start, final, instant):
        elapsed = np.maximum(np.asarray(instant, dtype=float) - self.delay, 0.0)
        step = final - start
        size = np.abs(step)
        knee = self.slew * self.tau
        slewing = np.maximum(size - knee, 0.0) / self.slew
        linear = np.maximum(elapsed - slewing, 0)
        decay = ((1 - self.tail_share) * np.exp(-linear / self.tau)
                 + self.tail_share * np.exp(-linear / self.tail_tau))
        linear_error = np.minimum(size, knee) * decay
        slew_error = size - self.slew * elapsed
        error = np.where(elapsed < slewing, slew_error, linear_error)
        return final - np.sign(step) * error


def fit_settling(segments, start_guess=(0.3e9, 0.6e-9, 1.5e-9, 0.1, 2e-9)):
    """Fit one slew rate, time constants, delay and tail share, and each segment's final value.

    Each segment is (times from the phase start, output, starting value).
    """
    if not segments:
        raise ModelError("no step segments to fit")
    count = len(segments)

    def build(values):
        return Settling(values[0] * 1e9, values[1] * 1e-9, values[2] * 1e-9, values[3],
                        values[4] * 1e-9)

    def residual(values):
        settling = build(values)
        parts = []
        for index, (times, output, start) in enumerate(segments):
            # Weigh each point by its distance from the last one, so the tail counts
            weight = 1 / (np.abs(output - output[-1]) + SETTLING_FLOOR)
            parts.append((settling.value(start, values[5 + index], times) - output) * weight)
        return np.concatenate(parts)

    finals = [output[-1] for _, output, _ in segments]
    start = np.array([start_guess[0] / 1e9, start_guess[1] / 1e-9, start_guess[2] / 1e-9,
                      start_guess[3], start_guess[4] / 1e-9, *finals])
    lower = [0.02, 0.02, 0.0, 0.0, 0.05] + [-np.inf] * count
    upper = [50.0, 5.0, 5.0, 0.9, 50.0] + [np.inf] * count
    result = least_squares(residual, start, bounds=(lower, upper))
    settling = build(result.x)
    rms_mv = float(np.sqrt(np.mean(result.fun**2)))
    return settling, np.array(result.x[5:]), rms_mv


# Sampling network and one-sample memory

@dataclass
class Channel:
    """Amplifier input per volt of sampled input, and output offset."""
    transfer: float
    offset: float


@dataclass
class Sampling:
    signal: tuple
    calibration: Channel
    memory: float

    def next_input(self, vid, previous, channel):
        return -channel.transfer * vid + self.memory * previous


def fit_sampling(samples, core, slow_bits=SLOW_BITS):
    """Fit each channel's transfer and offset, the calibration path, the memory, and the
    conductance of the slow segments at the end of an amplify phase.

    Each sample is (channel, path, vid, code, settled output or None) in the order
    the shared amplifier input saw them, path being "signal" or "calibration".
    Samples without an output carry the state only.
    """
    weighted = np.array([sample[4] is not None for sample in samples])
    if np.count_nonzero(weighted) < 6 + len(slow_bits):
        raise ModelError(f"the sampling fit needs at least {6 + len(slow_bits)} samples with "
                         f"an output, got {np.count_nonzero(weighted)}")
    outputs = np.array([0.0 if sample[4] is None else sample[4] for sample in samples])
    bits = list(slow_bits)

    def build(values):
        sampling = Sampling((Channel(values[0], values[3]), Channel(values[1], values[4])),
                            Channel(values[2], values[3]), values[5])
        segments = np.array(core.segments, dtype=float)
        segments[bits] *= 1 + values[6:]
        return sampling, replace(core, phase_segments=segments)

    def residual(values):
        predicted, offsets = sampling_outputs(samples, *build(values))
        return (predicted + offsets - outputs)[weighted] * 1e3

    # Keep every segment's conductance at the end of the phase at or above zero
    start = np.concatenate([[0.98, 0.98, 0.98, 0.0, 0.0, 0.01], np.zeros(len(bits))])
    lower = np.concatenate([np.full(6, -np.inf), np.full(len(bits), -1.0)])
    result = least_squares(residual, start, bounds=(lower, np.inf))
    sampling, phased = build(result.x)
    return sampling, phased.phase_segments, float(np.sqrt(np.mean(result.fun**2)))


def sampling_outputs(samples, sampling, core):
    """Settled output of each sample at its code, less its channel's offset, and that offset."""
    previous = 0.0
    outputs, offsets = [], []
    for channel, path, vid, code, *_ in samples:
        chosen = sampling.calibration if path == "calibration" else sampling.signal[channel - 1]
        previous = sampling.next_input(vid, previous, chosen)
        outputs.append(core.output(code, previous, phase=True))
        offsets.append(chosen.offset)
    return np.array(outputs), np.array(offsets)


def fit_edge_share(settled, steady):
    """Relative change of the settled output in the first phase after a code change.

    settled holds those phases' outputs and steady the outputs that the fitted model
    gives them at a held code, both without the channel offset.
    """
    settled = np.asarray(settled, dtype=float)
    steady = np.asarray(steady, dtype=float)
    if settled.ndim != 1 or settled.shape != steady.shape or not settled.size:
        raise ModelError(f"the code-edge fit needs one steady output for each of at least one "
                         f"settled output, got {settled.size} and {steady.size}")
    if not np.all(np.isfinite(settled)) or not np.all(np.isfinite(steady)):
        raise ModelError("the code-edge fit holds an output that is not a number")
    if np.any(np.abs(steady) < 0.05):
        raise ModelError("the code-edge fit needs outputs of at least 50 mV, which set a share")
    return float(np.sum(steady * (settled - steady)) / np.sum(steady**2))


# Noise and comparator

@dataclass
class Noise:
    """Input-referred rms noise, a .noise estimate: the core's and the sampled kT/C."""
    core_input: float
    sampler: float

    @property
    def total(self):
        return float(np.hypot(self.core_input, self.sampler))


@dataclass
class Comparator:
    """Threshold at the residue in each polarity, vod units."""
    thresholds: tuple = (-0.4, 0.4)

    def decide(self, residue, polarity):
        return int(residue > self.thresholds[polarity])

    @property
    def offset(self):
        return (self.thresholds[0] + self.thresholds[1]) / 2


# Whole model

@dataclass
class Timing:
    """Instants from the start of an amplify phase, and the share by which the
    residue moves from the end of the phase to the comparator's sampling instant
    (ph2 falling, the comparator's front end opening)."""
    compare: float
    end: float = 9.3e-9
    compare_shift: float = 0.0


@dataclass
class Model:
    """settling is that of a residue alone, calibration_settling that of a residue
    which the comparator's front end takes during calibration."""
    core: Core
    sampling: Sampling
    settling: Settling
    timing: Timing
    comparator: Comparator = field(default_factory=Comparator)
    noise: Noise = None
    calibration_settling: Settling = None

    def phase(self, state, code, vid, channel, common_mode=0.0):
        """One amplify phase: new input, settled value, and the output at both instants.

        state is the previous phase's input, output and code, with no code at the start.
        """
        previous_input, previous_end, previous_code = state
        x = self.sampling.next_input(vid, previous_input, channel)
        final = self.core.output(code, x, common_mode, phase=True)
        if previous_code is not None and code != previous_code:
            final *= 1 + self.core.edge_share
        final += channel.offset
        settling = self.settling
        if channel is self.sampling.calibration and self.calibration_settling is not None:
            settling = self.calibration_settling
        end = float(settling.value(previous_end, final, self.timing.end))
        compared = end + self.timing.compare_shift * (end - channel.offset)
        return (x, end, code), compared, end

    def calibrate(self, calibration_input=CALIBRATION_INPUT):
        """Run both searches and the average exactly as the calibration logic does."""
        zero_channel = self.sampling.signal[1]
        state = (0.0, zero_channel.offset, None)
        code = previous_code = CODE_MID
        searches = []
        trace = []

        # Dropped sample: channel 1 still took the signal input (zero) before the select
        state, _, _ = self.phase(state, code, 0.0, zero_channel)
        state, _, _ = self.phase(state, code, 0.0, self.sampling.signal[0])
        for polarity in (0, 1):
            vid = calibration_input if polarity == 0 else -calibration_input
            trial = 1 << (BITS - 1)
            code = CODE_MID
            while True:
                # Channel 2 amplifies its zero sample in ph1, before the trial code applies
                state, _, _ = self.phase(state, previous_code, 0.0, zero_channel)
                state, residue, _ = self.phase(state, code, vid, self.sampling.calibration)
                previous_code = code
                decision = self.comparator.decide(residue, polarity)
                trace.append((polarity, code, residue, decision))
                resolved = code if decision == polarity else code & ~trial
                if trial == 1:
                    break
                trial >>= 1
                code = resolved | trial
            searches.append(resolved)

            # Dropped sample after the first search: polarity 0 at its result
            if polarity == 0:
                state, _, _ = self.phase(state, previous_code, 0.0, zero_channel)
                state, _, _ = self.phase(state, resolved, vid, self.sampling.calibration)
                previous_code = resolved
        final = (searches[0] + searches[1] + 1) >> 1
        return final, searches, trace

    def pair_gains(self, code):
        """Each channel's +-200 mV pair gain after a zero sample, at the end of the phase."""
        ends = self.record(code, PAIR_SEQUENCE)
        outputs = {1: {}, 2: {}}
        for index, (vid, end) in enumerate(zip(PAIR_SEQUENCE, ends)):
            if vid:
                outputs[1 + index % 2][vid] = end
        gains = {}
        for channel, levels in outputs.items():
            gains[channel] = -(levels[GAIN_LEVEL] - levels[-GAIN_LEVEL]) / (2 * GAIN_LEVEL)
        return gains

    def record(self, code, inputs, noise=None):
        """End-of-phase outputs of an interleaved record, channel 1 first.

        noise is a generator for the input-referred noise, or None for none.
        """
        state = (0.0, self.sampling.signal[1].offset, None)
        outputs = []
        for index, vid in enumerate(inputs):
            if noise is not None:
                vid = vid + noise.normal(0.0, self.noise.total)
            channel = self.sampling.signal[index % 2]
            state, _, end = self.phase(state, code, vid, channel)
            outputs.append(end)
        return np.array(outputs)

    def calibrated_gain(self):
        code, searches, _ = self.calibrate()
        gains = self.pair_gains(code)
        return code, searches, float(np.mean(list(gains.values()))), gains


# Saved parameters, for the records made outside CI

def to_dict(amplifier):
    core = amplifier.core
    return {
        "core": {"rd": core.rd, "rf_fixed": core.rf_fixed, "s_conductance": core.s_conductance,
                 "segments": [float(value) for value in core.segments],
                 "follower": core.follower, "second_order": core.second_order,
                 "third_order": core.third_order, "cm_gain": core.cm_gain,
                 "cm_offset": core.cm_offset, "edge_share": core.edge_share,
                 "phase_segments": [float(value) for value in core.phase_segments]},
        "sampling": {"signal": [[channel.transfer, channel.offset]
                                for channel in amplifier.sampling.signal],
                     "calibration": [amplifier.sampling.calibration.transfer,
                                     amplifier.sampling.calibration.offset],
                     "memory": amplifier.sampling.memory},
        "settling": {"slew": amplifier.settling.slew, "tau": amplifier.settling.tau,
                     "delay": amplifier.settling.delay,
                     "tail_share": amplifier.settling.tail_share,
                     "tail_tau": amplifier.settling.tail_tau},
        "calibration_settling": {
            "slew": amplifier.calibration_settling.slew, "tau": amplifier.calibration_settling.tau,
            "delay": amplifier.calibration_settling.delay,
            "tail_share": amplifier.calibration_settling.tail_share,
            "tail_tau": amplifier.calibration_settling.tail_tau},
        "timing": {"compare": amplifier.timing.compare, "end": amplifier.timing.end,
                   "compare_shift": amplifier.timing.compare_shift},
        "comparator": list(amplifier.comparator.thresholds),
        "noise": {"core_input": amplifier.noise.core_input, "sampler": amplifier.noise.sampler},
    }


def from_dict(values):
    try:
        core = Core(**{**values["core"], "segments": np.array(values["core"]["segments"]),
                       "phase_segments": np.array(values["core"]["phase_segments"])})
        sampling = Sampling(tuple(Channel(*pair) for pair in values["sampling"]["signal"]),
                            Channel(*values["sampling"]["calibration"]),
                            values["sampling"]["memory"])
        return Model(core, sampling, Settling(**values["settling"]), Timing(**values["timing"]),
                     Comparator(tuple(values["comparator"])), Noise(**values["noise"]),
                     Settling(**values["calibration_settling"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"saved model parameters are incomplete ({error})") from None


# Mismatch draws

@dataclass
class Mismatch:
    """One part's draw: core gain factor, output offset and comparator offset."""
    gain: float
    output_offset: float
    comparator_offset: float

    def apply(self, amplifier):
        core = replace(amplifier.core, follower=amplifier.core.follower * self.gain)
        signal = tuple(replace(channel, offset=channel.offset + self.output_offset)
                       for channel in amplifier.sampling.signal)
        calibration = replace(amplifier.sampling.calibration,
                              offset=amplifier.sampling.calibration.offset + self.output_offset)
        sampling = replace(amplifier.sampling, signal=signal, calibration=calibration)
        comparator = Comparator(tuple(threshold + self.comparator_offset
                                      for threshold in amplifier.comparator.thresholds))
        return replace(amplifier, core=core, sampling=sampling, comparator=comparator)


def calibration_yield(amplifier, sigmas, draws, seed, limits=(1.97, 2.03)):
    """Calibrate draws parts with fixed-seed mismatch and count the failures."""
    generator = np.random.default_rng(seed)
    counts = {"end_codes": 0, "outside": 0}
    worst_code_error = 0
    worst = (np.inf, -np.inf)
    for _ in range(draws):
        draw = Mismatch(1 + generator.normal(0, sigmas["gain"]),
                        generator.normal(0, sigmas["output_offset"]),
                        generator.normal(0, sigmas["comparator_offset"]))
        part = draw.apply(amplifier)
        code, searches, gain, _ = part.calibrated_gain()
        if any(search in (0, 31) for search in searches):
            counts["end_codes"] += 1
        if not limits[0] <= gain <= limits[1]:
            counts["outside"] += 1
        worst = (min(worst[0], gain), max(worst[1], gain))

        # Code error against the part's own curve of pair gain against code
        curve = np.array([np.mean(list(part.pair_gains(value).values())) for value in CODES])
        ideal = int(np.argmin(np.abs(curve - 2)))
        worst_code_error = max(worst_code_error, abs(code - ideal))
    return counts, worst, worst_code_error
