"""The front end's settled outputs from the sampling post logs, its gain error, and its sampled noise."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from alcentro.characterise import ADC_BITS, FULL_SCALE_V
from alcentro.sampling import BEFORE, OWN
from alcentro.settling import BAND_FRACTION

GAIN = 4
STROBE_LINE = re.compile(rf"strobe at (?P<rise>\S+) ns: position (?P<position>\d+)(?: (?P<polarity>straight|crossed))?, "
                         rf"settled (?P<settled>\S+) mV "
                         rf"(?P<reference>{OWN}|{BEFORE}), held (?P<held>\S+) mV at (?P<read>\S+) ns, "
                         r"error (?P<error>\S+) mV, track settling (?P<track>\S+) ns, width (?P<width>\S+) ns")
MADE_BY = re.compile(r"^Made by `(?P<command>[^`]+)` at commit (?P<commit>\w+) on (?P<date>[^.]+ UTC)\.$",
                     re.MULTILINE)


class FrontEndError(ValueError):
    pass


@dataclass(frozen=True)
class StrobeLine:
    rise_ns: float
    position: int
    settled_mv: float
    reference: str
    held_mv: float
    read_ns: float
    error_mv: float
    track_settle_ns: float
    width_ns: float
    polarity: str = ""


def _number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FrontEndError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FrontEndError(f"{source}: {text!r} is not a finite number")
    return value


def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FrontEndError(f"{path}: cannot be read ({error})") from None


def read_strobes(path):
    """Every strobe line of a sampling post log, in order; a garbled strobe line, or none at all, fails."""
    found = []
    for number, line in enumerate(_text(path).splitlines(), start=1):
        # the summary lines (strobe_width_ns = ...) are signoff's to read
        if not line.lstrip().startswith("strobe "):
            continue
        source = f"{path} line {number}"
        match = STROBE_LINE.fullmatch(line.strip())
        if not match:
            raise FrontEndError(f"{source} is not a whole strobe line: {line.strip()!r}")
        rise, settled, held, read, error, track, width = (
            _number(match[name], source) for name in ("rise", "settled", "held", "read", "error", "track", "width"))
        found.append(StrobeLine(rise, int(match["position"]), settled, match["reference"], held, read, error, track,
                                width, match["polarity"] or ""))
    if not found:
        raise FrontEndError(f"{path}: no strobe line")
    return found


def settled_outputs(strobes, positions, band=BAND_FRACTION * FULL_SCALE_V):
    """{position: settled output in V}, the mean over the position's strobes that settled over their own
    conversion; every position needs one, and a position strobed again must settle within the band."""
    outputs = {}
    for position in positions:
        taken = [strobe.settled_mv * 1e-3 for strobe in strobes if strobe.position == position and
                 strobe.reference == OWN]
        if not taken:
            raise FrontEndError(f"position {position} has no strobe that settled over its own conversion")
        if max(taken) - min(taken) > band:
            raise FrontEndError(f"position {position} settles {(max(taken) - min(taken)) * 1e3:.3f} mV apart over "
                                f"its strobes, more than the {band * 1e3:.3f} mV band")
        outputs[position] = sum(taken) / len(taken)
    return outputs


def gain_error_percent(settled, source, gain=GAIN):
    """Settled differential output against gain times the differential source voltage, in percent."""
    if source == 0:
        raise FrontEndError("a gain error needs a source voltage other than zero")
    return 100 * (settled / (gain * source) - 1)


def quantisation_noise(full_scale=FULL_SCALE_V, bits=ADC_BITS):
    """Rms quantisation noise of an ideal ADC, one LSB over the square root of 12."""
    return full_scale / 2 ** bits / math.sqrt(12)


def effective_bits(noise, full_scale=FULL_SCALE_V):
    """Bits of an ideal ADC over the same full scale whose quantisation noise alone is noise."""
    if not noise > 0:
        raise FrontEndError(f"the noise must be above zero, not {noise}")
    return math.log2(full_scale / (noise * math.sqrt(12)))


def sampled_noise(amplifier, samples=1, full_scale=FULL_SCALE_V, bits=ADC_BITS):
    """(amplifier rms, total rms, effective bits) of the mean of samples conversions.

    The amplifier's noise is taken as uncorrelated from one conversion to the next, so its rms falls by
    the square root of samples, and the quantisation noise is left as it is."""
    if not amplifier >= 0 or samples < 1:
        raise FrontEndError(f"needs an amplifier noise of zero or more and one sample or more, not "
                            f"{amplifier} and {samples}")
    averaged = amplifier / math.sqrt(samples)
    total = math.hypot(averaged, quantisation_noise(full_scale, bits))
    return averaged, total, effective_bits(total, full_scale)


def series_resistor_noise(reference_noise, reference_ohms, ohms):
    """Output noise of a resistor in series with a reference resistor of known output noise, in the same place."""
    if not reference_ohms > 0 or ohms < 0 or reference_noise < 0:
        raise FrontEndError("needs a reference resistance above zero and a resistance and noise of zero or more")
    return reference_noise * math.sqrt(ohms / reference_ohms)


def record_origin(text, source="record"):
    """(command, commit, date) of the one 'Made by ...' line of a record under runs/."""
    found = MADE_BY.findall(text)
    if len(found) != 1:
        raise FrontEndError(f"{source}: {len(found)} 'Made by' lines, exactly one expected")
    return found[0]


def markdown_table(text, heading, source="record"):
    """Rows, as {column: text}, of the first table under the heading line, before the next heading."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == heading]
    if len(starts) != 1:
        raise FrontEndError(f"{source}: {len(starts)} lines read {heading!r}, exactly one expected")
    table = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise FrontEndError(f"{source}: no table with a row under {heading!r}")

    def cells(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    columns = cells(table[0])
    if not all(set(cell) <= set("-:") and cell for cell in cells(table[1])):
        raise FrontEndError(f"{source}: the table under {heading!r} has no rule under its head")
    rows = []
    for line in table[2:]:
        row = cells(line)
        if len(row) != len(columns):
            raise FrontEndError(f"{source}: a row under {heading!r} has {len(row)} cells, {len(columns)} expected")
        rows.append(dict(zip(columns, row)))
    return rows


def table_value(rows, key_column, key, column, source="record"):
    """The number in column of the one row whose key_column reads key."""
    found = [row for row in rows if row.get(key_column) == key]
    if len(found) != 1:
        raise FrontEndError(f"{source}: {len(found)} rows with {key_column} {key!r}, exactly one expected")
    if column not in found[0]:
        raise FrontEndError(f"{source}: no column {column!r}")
    return _number(found[0][column], f"{source} {key} {column}")
