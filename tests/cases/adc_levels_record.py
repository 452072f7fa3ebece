"""Writes synthetic records in the format of benches/adc_levels.sp, for the tests of its post script."""

from tafcyc import levels

NAMES = ["time", "v(vin)", "v(dv)"] + [f"v(d{bit})" for bit in range(8, -1, -1)]
EDGE = 0.1e-9


def write_record(path, offsets=None, vddd=1.2, period=25e-9, conversions=17, input_shift=0.0,
                 first=0, count=16, values=None, codes=None):
    """Conversion n tracks from (1 + 4n) periods and shows its code from (5 + 4n) periods.

    Levels first .. first + count - 1 follow one warm-up conversion. offsets maps a level index to
    a code error to plant; input_shift moves every applied level.
    """
    offsets = offsets or {}
    values = (levels.levels() if values is None else values)[first:first + count]

    def level_of(conversion):
        index = conversion - 1
        return values[index] + input_shift if 0 <= index < len(values) else 0.0

    def code_of(conversion):
        index = conversion - 1
        if 0 <= index < len(values):
            if codes is not None:
                return codes[index]
            return levels.ideal_code(values[index]) + offsets.get(first + index, 0)
        return 256

    # Breakpoints: each input change in P1 of the conversion before, each DV pulse
    times = {0.0}
    for conversion in range(conversions):
        change = (4 * conversion + 2.2) * period
        times |= {change, change + 1e-9}
        shown = (5 + 4 * conversion) * period
        times |= {shown - EDGE, shown, shown + period / 2, shown + period / 2 + EDGE}
    end = (5 + 4 * (conversions - 1)) * period + 3e-9
    times = sorted(t for t in times if t <= end) + [end]

    rows = []
    for when in times:
        conversion = max(0, int((when / period - 2.2 + 1e-6) // 4) + 1)
        vin = level_of(conversion) if when >= (4 * (conversion - 1) + 2.2) * period + 1e-9 else level_of(conversion - 1)
        shown = int((when / period - 5 + 1e-6) // 4) if when >= 5 * period - 1e-15 else -1
        dv = 1 if shown >= 0 and when - (5 + 4 * shown) * period < period / 2 else 0
        code = code_of(shown) if shown >= 0 else 0
        bits = [(code >> bit) & 1 for bit in range(8, -1, -1)]
        rows.append([when, vin, dv * vddd] + [bit * vddd for bit in bits])
    lines = [" ".join(NAMES)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
