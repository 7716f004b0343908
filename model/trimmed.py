"""Trimmed output error as the model predicts it, term by term, at one corner."""

import argparse
import math
import sys
from pathlib import Path
from dataclasses import dataclass, fields

import numpy as np

from .calibration import PARAMS, TRIM_KEYS, ParameterError, read_params
from .channel import BOLTZMANN, Channel

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")

# The calibrate deck stops the sources' noise 3 us after done and averages out - vmid
# once out has settled, so the sources' term is the frozen sample alone. The OTA's noise
# runs on in silicon, and its 1/f would make a sample alone grow without bound at low
# frequency, so its term takes the mean over the 190 us after done, over which the slow
# noise is common to the sample and the mean.
DEVICE_WINDOW_S = 190e-6

RELEASE_KEYS = ("release_residue_v", "release_switch_ohm", "leakage_drift_v")

# where each parameter of the prediction comes from, all decks of the model bench
SOURCES = {
    "trim_step_v": "trim_dac and gain_stage decks (ILSB x transresistance)",
    "release_residue_v": "release deck (noiseless, nominal)",
    "release_switch_ohm": "release deck, replica of the feedback switch at done",
    "c2_f": "side deck",
    "island_loop_f": "preamp deck's loop gain",
    "gain_stage_gain": "gain_stage deck",
    "ota_gbw_hz": "preamp deck, loop opened",
    "ota_white_v2_hz": "preamp deck .noise",
    "ota_flicker_v2": "preamp deck .noise",
    "comparator_offset_v": "comparator_stair deck (nominal)",
    "leakage_drift_v": "leakage deck (benches/leakage.sp, recording less reset at code 32)",
}


def switch_ktc_v(temp_c, c2_f, gain_to_out):
    """kT/C2 that the feedback switch leaves across C2 at the snap, at out."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / c2_f) * gain_to_out


def freeze_corner_hz(gbw_hz, switch_ohm, island_f):
    """Frequency up to which the feedback island follows the loop's input noise at the freeze."""
    return math.sqrt(gbw_hz / (2 * math.pi * switch_ohm * island_f))


def sampled_noise_v(density, f_c, input_to_out, window_s=None):
    """Input-referred noise that the freeze leaves in the mean of out, at out.

    The island holds the noise that a single pole at f_c let through up to the freeze.
    Without a window the noise stops there and the error is that sample. With one, the
    mean of out over window_s after the freeze also carries the noise that follows, and
    the error is the difference of the two, integrated over frequency. For a white
    density the sample and the window see disjoint stretches of noise, and the result is
    S ((pi/2) f_c + 1/(2 window)), or S (pi/2) f_c without a window.
    density is a function of frequency in V^2/Hz.
    """
    if not f_c > 0:
        raise ValueError("the freeze corner must be positive")
    frequency = np.logspace(-4, math.log10(f_c) + 5, 6001)
    sample = 1 / (1 + 1j * frequency / f_c)
    window = 0.0
    if window_s is not None:
        window = np.exp(1j * math.pi * frequency * window_s) * np.sinc(frequency * window_s)
    power = np.asarray(density(frequency), dtype=float) * np.abs(window - sample) ** 2
    variance = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))
    return math.sqrt(variance) * input_to_out


@dataclass(frozen=True)
class Term:
    mean_v: float
    sigma_v: float
    in_transient: bool
    settled_only: bool = False


@dataclass(frozen=True)
class TrimmedError:
    """Terms of out - vmid after trim, each a mean and a sigma, in volts at out."""

    step_v: float
    release_residue_v: float
    switch_ktc_v: float
    ota_noise_v: float
    sources_noise_v: float
    comparator_offset_v: float
    drift_v: float

    def terms(self):
        return {
            # uniform within half a step of the threshold
            "search": Term(0.0, self.step_v / math.sqrt(12), True),
            "release": Term(self.release_residue_v, 0.0, True),
            "sources_noise": Term(0.0, self.sources_noise_v, True),
            "comparator": Term(self.comparator_offset_v, 0.0, True),
            "switch_ktc": Term(0.0, self.switch_ktc_v, False),
            "ota_noise": Term(0.0, self.ota_noise_v, False),
            # Settled recording out less reset out at the same code, the DAC's half step
            # added back, of the nominal channel: where out walks once the islands have
            # settled on their own DC paths. The spread of that walk over mismatch is in
            # the leakage row's samples, not here.
            "drift": Term(self.drift_v, 0.0, False, settled_only=True),
        }

    def chosen(self, transient_only=False, settled=False):
        return [term for term in self.terms().values()
                if (term.in_transient or not transient_only) and (settled or not term.settled_only)]

    def mean(self, transient_only=False, settled=False):
        return sum(term.mean_v for term in self.chosen(transient_only, settled))

    def sigma(self, transient_only=False, settled=False):
        return math.sqrt(sum(term.sigma_v ** 2 for term in self.chosen(transient_only, settled)))

    def worst(self, transient_only=False, settled=False, count=3.0):
        """Mean plus count sigma, in magnitude."""
        return abs(self.mean(transient_only, settled)) + count * self.sigma(transient_only, settled)


def predict(params):
    """The trimmed error at one corner from its fitted parameters."""
    model = Channel.from_params(params)
    input_to_out = abs(complex(model.gain(1e3)))
    f_c = freeze_corner_hz(model.ota_gbw_hz, params["release_switch_ohm"], model.island_loop_f)

    def share(name):
        return lambda frequency: model.noise_terms(frequency)[name]

    return TrimmedError(
        step_v=params["trim_step_v"],
        release_residue_v=params["release_residue_v"],
        switch_ktc_v=switch_ktc_v(model.temp_c, model.c2_f, model.gain_stage_gain),
        ota_noise_v=sampled_noise_v(share("ota"), f_c, input_to_out, DEVICE_WINDOW_S),
        sources_noise_v=sampled_noise_v(share("sources"), f_c, input_to_out),
        comparator_offset_v=params["comparator_offset_v"],
        drift_v=params["leakage_drift_v"],
    )


def load(corner, folder=PARAMS):
    params = read_params(corner, folder, TRIM_KEYS + RELEASE_KEYS + tuple(field.name for field in fields(Channel)))
    return params, predict(params)


LABELS = {
    "search": "search residue, uniform within half a step",
    "release": "release residue",
    "sources_noise": "sources' noise, frozen",
    "comparator": "comparator offset",
    "switch_ktc": "feedback switch kT/C2 (calculated)",
    "ota_noise": "OTA noise, frozen and in a 190 us mean (calculated)",
    "drift": "settled drift from the trimmed point",
}


def report(corner, params, error, source=None):
    source = source or f"model/params/{corner}.json"
    lines = [f"Trimmed error at {corner}, model, from {source}",
             f"({params.get('generated', 'no generating command recorded')})", "",
             "| Term | Mean | Sigma | In the calibrate transient |",
             "| --- | --- | --- | --- |"]
    for name, term in error.terms().items():
        where = "yes" if term.in_transient else "no"
        lines.append(f"| {LABELS[name]} | {1e3 * term.mean_v:+.2f} mV | {1e3 * term.sigma_v:.2f} mV | {where} |")
    lines.append("")
    lines += [
        f"transient_mean_mv = {1e3 * error.mean(transient_only=True):.3f}",
        f"transient_sigma_mv = {1e3 * error.sigma(transient_only=True):.3f}",
        f"mean_mv = {1e3 * error.mean():.3f}",
        f"sigma_mv = {1e3 * error.sigma():.3f}",
        f"mean_plus_3sigma_mv = {1e3 * error.worst():.3f}",
        f"settled_mean_mv = {1e3 * error.mean(settled=True):.3f}",
        f"settled_sigma_mv = {1e3 * error.sigma(settled=True):.3f}",
        f"settled_mean_plus_3sigma_mv = {1e3 * error.worst(settled=True):.3f}",
        f"switch_at_done_mohm = {1e-6 * params['release_switch_ohm']:.4g}",
        "",
        "Parameters:",
    ]
    for key, deck in SOURCES.items():
        lines.append(f"  {key} = {params[key]:.4g}, {deck}")
    lines += [
        "",
        "note: transient_* holds the terms that a calibrate run carries (no device noise); mean_mv and "
        "sigma_mv add the device noise, which the kit's devices do not make in transient",
        "note: every deck is nominal, so the mismatch of the switches' charge and of the comparator's "
        "pair is in no term; a mismatch run's spread beyond this sigma is that mismatch",
        "note: the settled drift counts only once the islands have settled (tens of ms at fast_hot, "
        "seconds at tt), and only as the nominal channel's mean; its spread is in the leakage mismatch run",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="one corner (repeatable); all three by default")
    parser.add_argument("--params", default=str(PARAMS), help="folder of the CORNER.json files")
    args = parser.parse_args(argv)

    for index, corner in enumerate(args.corner or CORNERS):
        params, error = load(corner, args.params)
        if index:
            print()
        source = (Path(args.params) / f"{corner}.json").resolve()
        if source.is_relative_to(ROOT):
            source = source.relative_to(ROOT)
        print(report(corner, params, error, source))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParameterError, KeyError, ValueError) as error:
        print(f"model trimmed: {error}", file=sys.stderr)
        sys.exit(1)
