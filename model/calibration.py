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

    def out_error(self, code, offset_v):
        """out - vmid at this code, for a channel whose out - vmid is offset_v at code 32."""
        return offset_v - (code - MID_CODE) * self.step_v

    def decision(self, code, offset_v):
        """Comparator output: out above its threshold."""
        return self.out_error(code, offset_v) > self.comparator_offset_v

    def search(self, offset_v):
        """Final code of the MSB-first search that cal_sar makes."""
        code = 0
        for bit in reversed(range(6)):
            trial = code | (1 << bit)
            if self.decision(trial, offset_v):
                code = trial
        return code

    def residue(self, offset_v):
        """out - vmid beyond the comparator's threshold at the final code."""
        return self.out_error(self.search(offset_v), offset_v) - self.comparator_offset_v


def load_corner(corner, folder=PARAMS):
    """Trim parameters that the model bench fitted at one corner."""
    params = json.loads((Path(folder) / f"{corner}.json").read_text())
    return Trim(step_v=params["trim_step_v"], center_code=params["dac_center_code"],
                comparator_offset_v=params["comparator_offset_v"])
