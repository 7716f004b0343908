"""Trim search of the channel as the model sees it."""

import json
from dataclasses import dataclass
from pathlib import Path

PARAMS = Path(__file__).resolve().parent / "params"
CODES = 64
MID_CODE = 32


@dataclass(frozen=True)
class Trim:
    step_v: float
    center_code: float = 31.5
    comparator_offset_v: float = 0.0
    search_shift_steps: float = 0.5

    def recording_offset(self, reset_offset_v):
        """out - vmid at code 32 once recording, from the same in reset, where the half-step sink is on."""
        return reset_offset_v - self.search_shift_steps * self.step_v

    def out_error(self, code, offset_v):
        """out - vmid at this code once the preamp records, for a channel whose out - vmid is offset_v at code 32."""
        return offset_v - (code - MID_CODE) * self.step_v

    def search_error(self, code, offset_v):
        """out - vmid at this code during the search, raised by the DAC's half-step sink."""
        return self.out_error(code, offset_v) + self.search_shift_steps * self.step_v

    def decision(self, code, offset_v):
        """Comparator output during the search: out above its threshold."""
        return self.search_error(code, offset_v) > self.comparator_offset_v

    def search(self, offset_v):
        """Final code of the MSB-first search that cal_sar makes, one bit on each clock edge."""
        code = 0
        for bit in reversed(range(6)):
            trial = code | (1 << bit)
            if self.decision(trial, offset_v):
                code = trial
        return code

    def residue(self, offset_v):
        """out - vmid beyond the comparator's threshold at the final code, within half a step inside the range."""
        return self.out_error(self.search(offset_v), offset_v) - self.comparator_offset_v


TRIM_KEYS = ("trim_step_v", "dac_center_code", "comparator_offset_v")


class ParameterError(RuntimeError):
    pass


def read_params(corner, folder=PARAMS, keys=()):
    """One corner's fitted parameters, with every key in keys present and a number."""
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise ParameterError(f"{path} is missing: run make model-params")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(params, dict):
        raise ParameterError(f"{path} holds no parameters")
    missing = [key for key in keys if key not in params]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}: run make model-params")
    for key in keys:
        if isinstance(params[key], bool) or not isinstance(params[key], (int, float)):
            raise ParameterError(f"{path}: {key} is not a number: {params[key]!r}")
    return params


def load_corner(corner, folder=PARAMS):
    """Trim parameters that the model bench fitted at one corner."""
    params = read_params(corner, folder, TRIM_KEYS)
    return Trim(step_v=params["trim_step_v"], center_code=params["dac_center_code"],
                comparator_offset_v=params["comparator_offset_v"])
