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


def saturation(target, code, reading):
    side = "below" if target < reading else "above"
    return SaturationError(f"target {target:.6g} nA lies {side} the reading at code {code} "
                           f"({reading:.6g} nA), so the DAC saturates at code {code}", end=code)


def search_code(read_current, target_na, bits=7):
    """Binary search for the code whose DC current lies nearest target_na.

    read_current(code) gives the net integration current in nA. The direction of the DAC
    is taken from the two end codes, which are read first. The search halves the bracket
    until two neighbouring codes hold the target between their readings and returns the
    nearer of the two in current; a tie goes to the lower code. An exact hit returns the
    lowest code that reads the target. Returns (code, readings) with readings the
    (code, current) pairs in the order taken, at most bits + 2 of them.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise TrimError(f"bits must be a positive integer, not {bits!r}")
    if isinstance(target_na, bool) or not isinstance(target_na, numbers.Real) \
            or not math.isfinite(target_na):
        raise TrimError(f"target {target_na!r} is not a finite number")
    target = float(target_na)
    top = 2 ** bits - 1
    readings = []

    def read(code):
        value = checked_reading(code, read_current(code))
        readings.append((code, value))
        return value

    # direction and range from the end codes
    bottom_na = read(0)
    top_na = read(top)
    if bottom_na == top_na:
        raise TrimError(f"codes 0 and {top} both read {bottom_na:.6g} nA, so the DAC has no direction")
    sign = 1.0 if top_na > bottom_na else -1.0
    if sign * (target - bottom_na) < 0:
        raise saturation(target, 0, bottom_na)
    if sign * (target - top_na) > 0:
        raise saturation(target, top, top_na)
    if bottom_na == target:
        return 0, readings

    # bracket: low code short of the target, high code at or past it
    low, low_na = 0, bottom_na
    high, high_na = top, top_na
    while high - low > 1:
        middle = (low + high) // 2
        value = read(middle)
        if sign * (value - low_na) < 0 or sign * (high_na - value) < 0:
            raise MonotonicityError(f"code {middle} reads {value:.6g} nA, outside the bracket from "
                                    f"code {low} ({low_na:.6g} nA) to code {high} ({high_na:.6g} nA), "
                                    "so the readings are not monotonic")
        if sign * (value - target) < 0:
            low, low_na = middle, value
        else:
            high, high_na = middle, value

    if abs(high_na - target) < abs(target - low_na):
        return high, readings
    return low, readings


def search_dark_level(read_dark_mv, target_mv, bits=7):
    """Full search on integrated dark levels: the code whose dark level (out - vref, mV) lies nearest
    target_mv, by search_code on read_dark_mv(code). Returns (code, readings) as search_code does."""
    return search_code(read_dark_mv, target_mv, bits)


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
