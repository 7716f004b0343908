"""Small-signal and noise model of the recording channel."""

import math
from dataclasses import asdict, dataclass, fields

import numpy as np

from . import fit
from .calibration import PARAMS, read_params

BOLTZMANN = 1.380649e-23

# limits of the specification that the model reports against
BAND_LOW_HZ = 10.0
BAND_HIGH_HZ = 10e3
TRIMMED_ERROR_V = 50e-3
SETTLED_ERROR_V = 1e-3


@dataclass(frozen=True)
class Channel:
    temp_c: float
    rsrc_ohm: float
    pad_f: float

    # preamp capacitors, from the side bench
    c1_f: float
    c2_f: float
    island_common_f: float
    island_loop_f: float
    electrode_common_f: float

    # pseudo-resistors, switches and junctions at each island
    g_feedback_s: float
    g_electrode_s: float

    # OTA
    ota_dc_gain: float
    ota_gbw_hz: float
    ota_white_v2_hz: float
    ota_flicker_v2: float

    # gain stage
    gain_stage_gain: float
    gain_stage_corner_hz: float
    gain_stage_white_v2_hz: float
    gain_stage_flicker_v2: float

    @property
    def kt4(self):
        return 4 * BOLTZMANN * (self.temp_c + 273.15)

    @property
    def beta(self):
        """Mid-band feedback factor of the preamp loop, C2 / (C1 + C2 + Cin)."""
        return self.c2_f / self.island_loop_f

    def ota_gain(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        pole = 2 * math.pi * self.ota_gbw_hz / self.ota_dc_gain
        return self.ota_dc_gain / (1 + s / pole)

    def input_network(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        series = self.c1_f * (self.electrode_common_f - self.c1_f) / self.electrode_common_f
        return 1 / (1 + s * self.rsrc_ohm * (self.pad_f + series))

    def preamp(self, frequency):
        """pre per volt at inp, finite OTA gain included."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        feedback = self.g_feedback_s + s * self.c2_f
        electrode = s * self.c1_f / (self.g_electrode_s + s * self.electrode_common_f)
        ideal = electrode * (feedback + s * (self.island_common_f - self.c2_f)) / feedback
        beta = feedback / (feedback + s * (self.island_loop_f - self.c2_f))
        return ideal / (1 + 1 / (self.ota_gain(frequency) * beta))

    def gain_stage(self, frequency):
        f = np.asarray(frequency, dtype=float)
        return self.gain_stage_gain / (1 + 1j * f / self.gain_stage_corner_hz)

    def gain(self, frequency):
        """out per volt of differential source voltage."""
        return self.input_network(frequency) * self.preamp(frequency) * self.gain_stage(frequency)

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.gain(frequency)))

    def band(self):
        """Peak gain in dB and the two -3 dB corners."""
        frequency = np.logspace(-7, 7, 2801)
        peak, f_low, f_high = fit.band_edges(frequency, self.gain_db(frequency))
        if f_low is None:
            raise fit.MeasureError("model low corner lies below 1e-7 Hz")
        return peak, f_low, f_high

    def release_decay_s(self, start_v=TRIMMED_ERROR_V, end_v=SETTLED_ERROR_V):
        """Time for an error frozen on the feedback island to decay from start_v to end_v at out.

        At out, 50 mV is 2.6 mV across the pseudo-resistors, well inside their linear
        range, so the decay is one exponential of C2 / G.
        """
        return self.c2_f / self.g_feedback_s * math.log(start_v / end_v)

    def noise_terms(self, frequency):
        """Input-referred power densities of each source, V^2/Hz."""
        f = np.asarray(frequency, dtype=float)
        omega_c1 = 2 * math.pi * f * self.c1_f
        divider = (self.island_loop_f / self.c1_f) ** 2
        preamp = np.abs(self.preamp(f)) ** 2
        return {
            "sources": np.full_like(f, self.kt4 * 2 * self.rsrc_ohm),
            "ota": (self.ota_white_v2_hz + self.ota_flicker_v2 / f) * divider,
            "pseudo_resistors": self.kt4 * (self.g_feedback_s + self.g_electrode_s) / omega_c1 ** 2,
            "gain_stage": (self.gain_stage_white_v2_hz + self.gain_stage_flicker_v2 / f) / preamp,
        }

    def noise_density(self, frequency):
        return sum(self.noise_terms(frequency).values())

    def noise_vrms(self, f_low=BAND_LOW_HZ, f_high=BAND_HIGH_HZ):
        frequency = np.logspace(math.log10(f_low), math.log10(f_high), 401)
        return math.sqrt(fit.integrate(frequency, self.noise_density(frequency), f_low, f_high))

    @classmethod
    def from_params(cls, params):
        missing = [field.name for field in fields(cls) if field.name not in params]
        if missing:
            raise KeyError(f"parameters lack {', '.join(missing)}")
        return cls(**{field.name: float(params[field.name]) for field in fields(cls)})

    def to_params(self):
        return asdict(self)


def load_params(corner, folder=PARAMS, keys=()):
    return read_params(corner, folder, keys)


def load_channel(corner, folder=PARAMS):
    return Channel.from_params(load_params(corner, folder, [field.name for field in fields(Channel)]))
