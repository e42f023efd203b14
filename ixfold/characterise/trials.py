"""Constraint trials: what a recorded trial shows and the rule that judges it."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice

# the output's 50% crossing no later than this share of the delay with ample margin
LATE = 1.1
# the output's high time within this share of its nominal value
HIGH_TIME = 0.1
# the output within this share of VDD of its rail where no transition is correct
QUIET = 0.1


class CharacteriseError(spice.SpiceError):
    pass


@dataclass
class Waveform:
    time: np.ndarray
    signals: dict

    @classmethod
    def read(cls, path, names):
        """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
        path = Path(path)
        if not path.is_file():
            raise CharacteriseError(f"waveform {path} is missing")
        lines = path.read_text(errors="replace").splitlines()
        if len(lines) < 3:
            raise CharacteriseError(f"waveform {path} has fewer than two samples")
        header = lines[0].split()
        wanted = ["time", *(f"v({name})" for name in names)]
        if [column.lower() for column in header] != wanted:
            raise CharacteriseError(f"waveform {path} has columns {header}, not {wanted}")
        try:
            data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
        except ValueError as error:
            raise CharacteriseError(f"waveform {path} has a value that is not a number: {error}")
        if data.ndim != 2 or data.shape[1] != len(wanted):
            raise CharacteriseError(f"waveform {path} has rows of unequal length")
        if not np.all(np.isfinite(data)):
            raise CharacteriseError(f"waveform {path} holds a value that is not finite")
        if np.any(np.diff(data[:, 0]) <= 0):
            raise CharacteriseError(f"waveform {path} has a time that does not increase")
        return cls(data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)})


def crossing(time, voltage, level, after, rising):
    """First time after `after` that voltage passes level in the given direction, interpolated linearly."""
    start = max(int(np.searchsorted(time, after, side="right")), 1)
    before, now = voltage[start - 1:-1], voltage[start:]
    if rising:
        found = np.nonzero((before < level) & (now >= level))[0]
    else:
        found = np.nonzero((before > level) & (now <= level))[0]
    if len(found) == 0:
        return None
    index = start + found[0]
    share = (level - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


@dataclass(frozen=True)
class Nominal:
    """Delay and, for a clock gate, output high time with ample margin."""

    delay: float
    high: float = None

    def __post_init__(self):
        if not (self.delay > 0 and (self.high is None or self.high > 0)):
            raise CharacteriseError(f"nominal delay {self.delay} s and high time {self.high} s must be positive")


@dataclass(frozen=True)
class Observation:
    """A clock gate trial: the output's pulse after the closing clock edge and its excursion before reopening."""

    excursion: float
    delay: float = None
    high: float = None


def observe(wave, clock, output, vdd):
    """Read a trial in which the clock rises (the latch closes) and falls again (it reopens)."""
    time, clock_v, output_v = wave.time, wave.signals[clock], wave.signals[output]
    middle = vdd * spice.DELAY_THRESHOLD
    closing = crossing(time, clock_v, middle, time[0], True)
    reopening = crossing(time, clock_v, middle, closing, False) if closing is not None else None
    if reopening is None:
        raise CharacteriseError(f"{clock} does not rise and fall again in the trial")

    excursion = float(np.max(np.abs(output_v[time <= reopening])))
    rise = crossing(time, output_v, middle, time[0], True)
    if rise is None:
        return Observation(excursion)
    fall = crossing(time, output_v, middle, rise, False)
    return Observation(excursion, rise - closing, None if fall is None else fall - rise)


@dataclass(frozen=True)
class LatchObservation:
    """A latch trial: the output's excursion from its old rail once GATE closed, its delay
    from the data edge where it crossed 50% toward the new level, and whether it ends there."""

    excursion: float
    delay: float = None
    held: bool = False


def observe_latch(wave, gate, data, output, rising, vdd):
    """Read a trial in which data moves near GATE's closing (falling) edge."""
    time = wave.time
    middle = vdd * spice.DELAY_THRESHOLD
    closing = crossing(time, wave.signals[gate], middle, time[0], False)
    if closing is None:
        raise CharacteriseError(f"{gate} does not fall in the trial")
    edge = crossing(time, wave.signals[data], middle, time[0], rising)
    if edge is None:
        raise CharacteriseError(f"{data} does not move in the trial")

    output_v = wave.signals[output]
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    excursion = float(np.max(np.abs(output_v[time >= closing] - old)))
    held = bool(abs(float(output_v[-1]) - new) <= QUIET * vdd)
    passed = crossing(time, output_v, middle, time[0], rising)
    return LatchObservation(excursion, None if passed is None else float(passed - edge), held)


def punctual_latch(observation, nominal):
    """Latch trial rule where the correct result is the new level, reached on time and kept."""
    if observation.delay is None or not observation.held:
        return False
    return bool(observation.delay <= LATE * nominal.delay)


def punctual(observation, nominal):
    """Trial rule where the correct result is an output pulse."""
    if observation.delay is None or observation.high is None:
        return False
    on_time = observation.delay <= LATE * nominal.delay
    return on_time and abs(observation.high - nominal.high) <= HIGH_TIME * nominal.high


def quiet(observation, vdd):
    """Trial rule where the correct result is no output transition."""
    if not math.isfinite(observation.excursion):
        raise CharacteriseError(f"output excursion {observation.excursion} is not a number")
    return observation.excursion <= QUIET * vdd
