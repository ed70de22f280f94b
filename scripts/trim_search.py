import math
import numbers
import sys
import tomllib

CONSTANT_KEYS = ("gain_mv_per_na", "pedestal_mv")


class TrimError(Exception):
    pass


class ReadingError(TrimError):
    pass


class SaturationError(TrimError):
    def __init__(self, message, end):
        super().__init__(message)
        self.end = end


class MonotonicityError(TrimError):
    pass


def checked_reading(code, reading):
    if reading is None:
        raise ReadingError(f"code {code} gave no reading")
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
        raise ReadingError(f"code {code} gave a reading that is not a number: {reading!r}")
    value = float(reading)
    if not math.isfinite(value):
        raise ReadingError(f"code {code} gave a reading that is not finite: {value}")
    return value


def saturation(target, code, reading, unit="nA"):
    side = "below" if target < reading else "above"
    return SaturationError(f"target {target:.6g} {unit} lies {side} the reading at code {code} "
                           f"({reading:.6g} {unit}), so the DAC saturates at code {code}", end=code)


def linear_range(linear, target, unit):
    """(low, high) of the readings taken at their value; None takes every reading."""
    if linear is None:
        return -math.inf, math.inf
    try:
        low, high = linear
    except (TypeError, ValueError):
        raise TrimError(f"linear range {linear!r} is not a pair of numbers") from None
    for end in (low, high):
        if isinstance(end, bool) or not isinstance(end, numbers.Real) or not math.isfinite(end):
            raise TrimError(f"linear range {linear!r} is not a pair of finite numbers")
    if not low < high:
        raise TrimError(f"linear range {low:.6g} to {high:.6g} {unit} is empty")
    if not low < target < high:
        raise TrimError(f"target {target:.6g} {unit} lies outside the linear range {low:.6g} to {high:.6g} {unit}")
    return float(low), float(high)


def search_code(read_current, target_na, bits=7, linear=None, unit="nA"):
    """Binary search for the code whose reading lies nearest target_na.

    read_current(code) gives the net integration current in nA, or another reading in unit. The
    direction of the DAC is taken from the two end codes, which are read first. The search halves
    the bracket until two neighbouring codes hold the target between their readings and returns the
    nearer of the two; a tie goes to the lower code. An exact hit returns the lowest code that reads
    the target. Returns (code, readings) with readings the (code, reading) pairs in the order taken,
    at most bits + 2 of them.

    With linear = (low, high), a reading outside that range is clipped: it is known only to lie
    beyond that end, so it counts as saturated in that direction and is not ordered against another
    reading clipped at the same end. The target must lie inside the range.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise TrimError(f"bits must be a positive integer, not {bits!r}")
    if isinstance(target_na, bool) or not isinstance(target_na, numbers.Real) \
            or not math.isfinite(target_na):
        raise TrimError(f"target {target_na!r} is not a finite number")
    target = float(target_na)
    low_end, high_end = linear_range(linear, target, unit)
    top = 2 ** bits - 1
    readings = []

    def read(code):
        value = checked_reading(code, read_current(code))
        readings.append((code, value))
        if value > high_end:
            return math.inf
        if value < low_end:
            return -math.inf
        return value

    def shown(code):
        value = dict(readings)[code]
        clipped = "" if low_end <= value <= high_end else ", clipped"
        return f"{value:.6g} {unit}{clipped}"

    # direction and range from the end codes
    bottom_level = read(0)
    top_level = read(top)
    if bottom_level == top_level:
        raise TrimError(f"codes 0 and {top} read {shown(0)} and {shown(top)}, so the DAC has no direction")
    sign = 1.0 if top_level > bottom_level else -1.0
    if sign * target < sign * bottom_level:
        raise saturation(target, 0, readings[0][1], unit)
    if sign * target > sign * top_level:
        raise saturation(target, top, readings[1][1], unit)
    if bottom_level == target:
        return 0, readings

    # bracket: low code short of the target, high code at or past it
    low, low_level = 0, bottom_level
    high, high_level = top, top_level
    while high - low > 1:
        middle = (low + high) // 2
        level = read(middle)
        if sign * level < sign * low_level or sign * level > sign * high_level:
            raise MonotonicityError(f"code {middle} reads {shown(middle)}, outside the bracket from "
                                    f"code {low} ({shown(low)}) to code {high} ({shown(high)}), "
                                    "so the readings are not monotonic")
        if sign * level < sign * target:
            low, low_level = middle, level
        else:
            high, high_level = middle, level

    # A clipped neighbour lies at least as far from the target as the end of the range it passed.
    def least_distance(level):
        if math.isinf(level):
            return abs((high_end if level > 0 else low_end) - target)
        return abs(level - target)

    low_distance, high_distance = least_distance(low_level), least_distance(high_level)
    low_clipped, high_clipped = math.isinf(low_level), math.isinf(high_level)
    if not low_clipped and not high_clipped:
        return (high if high_distance < low_distance else low), readings
    if high_clipped and not low_clipped and low_distance <= high_distance:
        return low, readings
    if low_clipped and not high_clipped and high_distance < low_distance:
        return high, readings
    raise TrimError(f"the target lies within one step of the end of the linear range, so the nearer of "
                    f"code {low} ({shown(low)}) and code {high} ({shown(high)}) is not known")


# OUTPUT'S LINEAR RANGE
# The output clips near -250 mV and 3.24 V of vref at tt, and a clipped level moves by a few mV with
# the code and with where in the row it is read, out of code order. Dark levels from 200 to 2400 mV
# keep B inside its 0.5 to 2.9 V swing, and lie inside the linear swing of every swing run at the
# crossings, so the integrated search takes a level outside them as clipped.
OUTPUT_LINEAR_MV = (200.0, 2400.0)


def search_dark_level(read_dark_mv, target_mv, bits=7, linear_mv=OUTPUT_LINEAR_MV):
    """Full search on integrated dark levels: the code whose dark level (out - vref, mV) lies nearest
    target_mv, by search_code on read_dark_mv(code), levels outside linear_mv taken as clipped."""
    return search_code(read_dark_mv, target_mv, bits, linear=linear_mv, unit="mV")


# WAITS
# A reading is valid once the net current into int stays within half an LSB of its DC value at the
# loaded code. make trim-settle measured at most 2.53 ms after a load (code 0 to 127) and 4.49 ms after
# the supplies rise in 1 us, both at slow_cold, where the trim reference recovers slowest.
LOAD_WAIT_S = 4e-3
POWER_UP_WAIT_S = 6e-3


def after_load(die, read, wait_s=None):
    """A reading by code for the search: load the code, wait, then take read()."""
    wait_s = LOAD_WAIT_S if wait_s is None else wait_s

    def reading(code):
        die.load(code)
        die.wait(wait_s)
        return read()
    return reading


def trim_die(die, constants, bits=7):
    """Production trim of a die from its power-up: DC search, then one confirming integration.

    die.load(code) loads the trim word (trim_load), die.wait(seconds) waits, die.read_current() takes
    a DC reading of the net integration current in nA and die.read_dark() the dark level of one row in
    mV. constants holds target_mv, gain_mv_per_na and pedestal_mv. Returns (code, dark_mv, readings).
    """
    die.wait(POWER_UP_WAIT_S)
    target_na = target_current(constants["target_mv"], constants["gain_mv_per_na"], constants["pedestal_mv"])
    code, readings = search_code(after_load(die, die.read_current), target_na, bits)
    die.load(code)
    die.wait(LOAD_WAIT_S)
    return code, checked_reading(code, die.read_dark()), readings


def search_die_dark_level(die, target_mv, bits=7):
    """Full search on integrated dark levels of a powered die, waiting after each load."""
    return search_dark_level(after_load(die, die.read_dark), target_mv, bits)


def target_current(target_mv, gain_mv_per_na, pedestal_mv):
    """Net DC current in nA for a dark level of target_mv = pedestal_mv + gain_mv_per_na * current."""
    for name, value in (("target_mv", target_mv), ("gain_mv_per_na", gain_mv_per_na),
                        ("pedestal_mv", pedestal_mv)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise TrimError(f"{name} = {value!r} is not a finite number")
    if gain_mv_per_na == 0:
        raise TrimError("gain_mv_per_na is zero")
    return (target_mv - pedestal_mv) / gain_mv_per_na


def read_constants(path):
    """Chain gain and pedestal from the committed TOML file, as a dict of floats."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise TrimError(f"{path} cannot be read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TrimError(f"{path} is garbled: {error}") from None

    constants = {}
    for key in CONSTANT_KEYS:
        if key not in table:
            raise TrimError(f"{path} has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{path}: {key} = {value!r} is not a finite number")
        constants[key] = float(value)
    if constants["gain_mv_per_na"] == 0:
        raise TrimError(f"{path}: gain_mv_per_na is zero")
    return constants


def read_table(path):
    """DC readings as {code: current_na} from a file of 'code current' rows."""
    try:
        handle = open(path)
    except OSError as error:
        raise TrimError(f"{path} cannot be read: {error.strerror}") from None
    table = {}
    with handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text[0] in "*#":
                continue
            fields = text.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                code, current = int(fields[0]), float(fields[1])
            except ValueError:
                raise TrimError(f"{path} line {number} is not a code and a current: {text!r}") from None
            if code in table:
                raise TrimError(f"{path} line {number} repeats code {code}")
            table[code] = current
    return table


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: trim_search.py CONSTANTS TARGET_MV [READINGS]", file=sys.stderr)
        return 2
    try:
        try:
            target_mv = float(argv[2])
        except ValueError:
            raise TrimError(f"target {argv[2]!r} is not a number") from None
        constants = read_constants(argv[1])
        target_na = target_current(target_mv, constants["gain_mv_per_na"], constants["pedestal_mv"])
        figures = [f"target_na = {target_na:.6g}"]
        if len(argv) == 4:
            table = read_table(argv[3])
            code, readings = search_code(table.get, target_na)
            figures += [f"trim_code = {code}", f"trim_current_na = {table[code]:.6g}",
                        f"trim_readings = {len(readings)}"]
    except TrimError as error:
        print(f"trim_search.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
