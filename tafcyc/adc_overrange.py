"""Codes of inputs beyond full scale, read from the waveforms that benches/adc_overrange.sp writes."""

import os
import sys
from pathlib import Path

from tafcyc import adc_levels, levels

INPUTS = [-0.55, 0.55]


def judge(data, vddd):
    """Code, clamped ideal code and error of each input beyond full scale."""
    return adc_levels.judge(data, vddd, 0, len(INPUTS), INPUTS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = os.environ.get("SIGNOFF_VDDD")
    try:
        if supply is None:
            raise adc_levels.RecordError("SIGNOFF_VDDD is not set")
        results = judge(adc_levels.read_record(folder / "adc_overrange.txt"), float(supply))
    except adc_levels.RecordError as error:
        print(f"adc_overrange: {error}", file=sys.stderr)
        return 1
    for (level, code, ideal, error) in results:
        side = "low" if level < 0 else "high"
        print(f"code_{side} = {code}")
    print(f"code_error_lsb = {max(abs(error) for *_, error in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
