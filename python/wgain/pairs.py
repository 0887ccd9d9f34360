# Gain from +-200 mV pairs after a zero sample and from a held input

from .waves import CHANNELS, MeasurementError

GAIN_LEVEL = 0.2
LEVEL_TOLERANCE = 1e-3


def pair_gains(entries, wave, origin):
    """Gain of each pair, per channel in time order, from the schedule's 'pair' lines.

    A pair line gives the instant, the channel, the input and the input of the
    sample before it on the shared amplifier input, which must be zero: the
    calibration takes its gain after a zero sample, so the gain rows do too.
    """
    by_channel = {channel: {GAIN_LEVEL: [], -GAIN_LEVEL: []} for channel in CHANNELS}
    for entry in (entry for entry in entries if entry.key == "pair"):
        instant, channel, value, previous = entry.values
        if abs(previous) > LEVEL_TOLERANCE:
            raise MeasurementError(
                f"{entry.origin}: the sample before this pair sample is {previous:+g} V, not zero")
        level = level_of(value, entry.origin, "pair")
        by_channel[channel][level].append((instant, value, wave.at("vod", instant, entry.origin)))

    # Match the k-th +200 mV sample with the k-th -200 mV sample of its channel
    gains = {}
    for channel, levels in by_channel.items():
        high = sorted(levels[GAIN_LEVEL])
        low = sorted(levels[-GAIN_LEVEL])
        if not high and not low:
            continue
        if len(high) != len(low):
            raise MeasurementError(
                f"{origin}: channel {channel} has {len(high)} pair samples at {GAIN_LEVEL:+g} V "
                f"and {len(low)} at {-GAIN_LEVEL:+g} V")
        gains[channel] = [-(plus[2] - minus[2]) / (plus[1] - minus[1])
                          for plus, minus in zip(high, low)]
    if not gains:
        raise MeasurementError(f"{origin}: no pair lines")
    return gains


def level_of(value, origin, what):
    level = next((level for level in (GAIN_LEVEL, -GAIN_LEVEL)
                  if abs(value - level) <= LEVEL_TOLERANCE), None)
    if level is None:
        raise MeasurementError(
            f"{origin}: {what} input {value:+g} V is not {GAIN_LEVEL:+g} or {-GAIN_LEVEL:+g} V")
    return level


def held_gains(entries, wave, origin):
    """Gain of each channel from its last +200 mV and last -200 mV held samples.

    A held line gives the instant, the channel, the input and the input of the
    sample before it on the shared amplifier input, which must be the same level,
    so the gain includes what the previous sample leaves on that input. Returns
    an empty dict where the schedule has no held lines.
    """
    last = {}
    for entry in (entry for entry in entries if entry.key == "held"):
        instant, channel, value, previous = entry.values
        level = level_of(value, entry.origin, "held")
        if abs(previous - value) > LEVEL_TOLERANCE:
            raise MeasurementError(
                f"{entry.origin}: the sample before this held sample is {previous:+g} V, "
                f"not {value:+g} V")
        key = (channel, level)
        if key not in last or instant > last[key][0]:
            last[key] = (instant, value, wave.at("vod", instant, entry.origin))
    if not last:
        return {}

    # Every channel needs both levels
    gains = {}
    for channel in CHANNELS:
        missing = [level for level in (GAIN_LEVEL, -GAIN_LEVEL) if (channel, level) not in last]
        if missing:
            raise MeasurementError(
                f"{origin}: channel {channel} has no held sample at {missing[0]:+g} V")
        plus, minus = last[(channel, GAIN_LEVEL)], last[(channel, -GAIN_LEVEL)]
        gains[channel] = -(plus[2] - minus[2]) / (plus[1] - minus[1])
    return gains


def drift_percent(gains, origin):
    """Largest change between a channel's first and last pair, in percent."""
    drifts = [abs(values[-1] / values[0] - 1) * 100
              for values in gains.values() if len(values) > 1]
    if not drifts:
        raise MeasurementError(f"{origin}: no channel has two pairs, so no drift")
    return max(drifts)
