"""The channel as equations: gain stage, input noise, offset and comparator."""

import dataclasses
import json
import math
import os

import numpy as np

from lwmodel import ModelError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SETTINGS = ("listen", "fast")

# the band of the specification's noise row
BAND = (100.0, 20e3)


@dataclasses.dataclass
class Channel:
    corner: str
    temperature_c: float
    gain: float
    fhp_hz: dict
    flp_hz: float
    cin_f: float
    noise_gain: float
    ota_white: float
    ota_corner_hz: float
    source_ohm: float
    offset_mean: float
    offset_sigma: float
    hysteresis: float

    def __post_init__(self):
        positive = ("gain", "flp_hz", "cin_f", "ota_white", "source_ohm", "hysteresis", "offset_sigma")
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        if not self.noise_gain >= 1:
            raise ModelError(f"noise gain {self.noise_gain!r} is below 1")
        if not math.isfinite(self.offset_mean) or not self.ota_corner_hz >= 0:
            raise ModelError("offset mean or flicker corner is not a number")
        if not isinstance(self.fhp_hz, dict) or "listen" not in self.fhp_hz or not set(self.fhp_hz) <= set(SETTINGS) \
                or not all(isinstance(value, (int, float)) and value > 0 for value in self.fhp_hz.values()):
            raise ModelError(f"high-pass corners must be positive, for listen and perhaps fast, not {self.fhp_hz!r}")

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature_c + KELVIN)

    @property
    def cf_f(self):
        return self.cin_f / self.gain

    def high_pass(self, setting):
        if setting not in self.fhp_hz:
            raise ModelError(f"the channel has no {setting} setting")
        return self.fhp_hz[setting]

    def transfer(self, frequency, setting="listen"):
        """Inverting band-pass from the microphone source to the output."""
        s = 1j * np.asarray(frequency, dtype=float)
        corner = self.high_pass(setting)
        high_pass = (s / corner) / (1 + s / corner)
        return -self.gain * high_pass / (1 + s / self.flp_hz)

    def noise_terms(self, frequency, setting="listen"):
        """Input-referred densities in V^2/Hz: source, OTA and pseudo-resistors."""
        f = np.asarray(frequency, dtype=float)
        if np.any(f <= 0):
            raise ModelError("noise is defined for positive frequencies only")
        source = np.full_like(f, 4 * self.kt * self.source_ohm)
        ota = self.noise_gain ** 2 * self.ota_white ** 2 * (1 + self.ota_corner_hz / f)

        # each element carries 4kTG, with G = 2 pi fc Cf from the fitted corner; the
        # feedback element and the replica both reach the input as i / (2 pi f Cin)
        conductance = 2 * math.pi * self.high_pass(setting) * self.cf_f
        pseudo = 2 * 4 * self.kt * conductance / (2 * math.pi * f * self.cin_f) ** 2
        return {"source": source, "ota": ota, "pseudo_resistors": pseudo}

    def input_noise(self, frequency, setting="listen"):
        return sum(self.noise_terms(frequency, setting).values())

    def input_noise_rms(self, low=BAND[0], high=BAND[1], setting="listen"):
        frequencies = np.geomspace(low, high, 4001)
        return math.sqrt(integrate(frequencies, self.input_noise(frequencies, setting)))

    def output_noise_moments(self, setting="listen", low=1e-2, high=100e3):
        """Variance (V^2) and mean square frequency (Hz^2) of the output noise.

        The output spectrum is cut at 100 kHz, the top of the fitted response.
        """
        frequencies = np.geomspace(low, high, 20001)
        density = self.input_noise(frequencies, setting) * np.abs(self.transfer(frequencies, setting)) ** 2
        variance = integrate(frequencies, density)
        return variance, integrate(frequencies, frequencies ** 2 * density) / variance

    def trip_levels(self, threshold, offset=None):
        """Output levels above rest where DET rises and falls."""
        center = threshold + (self.offset_mean if offset is None else offset)
        return center + self.hysteresis / 2, center - self.hysteresis / 2

    def input_offset_at_trip(self):
        """Mean and sigma of the offset at the threshold, referred to the input."""
        return (self.offset_mean + self.hysteresis / 2) / self.gain, self.offset_sigma / self.gain

    def to_json(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_json(cls, data):
        names = {field.name for field in dataclasses.fields(cls)}
        if not isinstance(data, dict) or not names <= set(data):
            missing = sorted(names - set(data)) if isinstance(data, dict) else "all"
            raise ModelError(f"channel parameters lack {missing}")
        return cls(**{name: data[name] for name in names})


def integrate(frequencies, density):
    """Trapezoidal integral of a density over its frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise ModelError("a density needs at least two points, one per frequency")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("frequencies must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("a density must be finite and not negative")
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies)))


def decide(waveform, rest, threshold, hysteresis, offset=0.0):
    """DET along a waveform (last axis is time), starting low.

    DET rises where the output exceeds rest + threshold + offset + hysteresis/2
    and falls where it drops below rest + threshold + offset - hysteresis/2.
    """
    offset = np.asarray(offset, dtype=float)
    if offset.ndim:
        offset = offset[..., None]
    above = np.asarray(waveform, dtype=float) - rest - threshold - offset
    if not np.all(np.isfinite(above)):
        raise ModelError("the waveform is not finite")
    if hysteresis < 0:
        raise ModelError("hysteresis cannot be negative")
    event = np.where(above > hysteresis / 2, 1, np.where(above < -hysteresis / 2, -1, 0))

    # carry the last rise or fall forward; before the first event DET is low
    index = np.where(event != 0, np.arange(event.shape[-1]), -1)
    last = np.maximum.accumulate(index, axis=-1)
    state = np.take_along_axis(event, np.maximum(last, 0), axis=-1)
    return (last >= 0) & (state > 0)


def rises(det):
    """Number of rising edges of DET along the last axis."""
    det = np.asarray(det, dtype=bool)
    return np.sum(det[..., 1:] & ~det[..., :-1], axis=-1) + det[..., 0]


def log10_crossing_rate(variance, mean_square_frequency, level):
    """log10 of Rice's rate of upward crossings of a level, per second, by Gaussian noise."""
    if variance <= 0 or mean_square_frequency <= 0:
        raise ModelError("noise with no variance or bandwidth")
    return 0.5 * math.log10(mean_square_frequency) - level ** 2 / (2 * variance) / math.log(10)


def load(folder, corner):
    path = os.path.join(folder, f"{corner}.json")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no fitted parameters for corner {corner}; run the model bench there")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise ModelError(f"{path}: unparsed ({problem})") from None
    return Channel.from_json(data.get("channel") if isinstance(data, dict) else None)
