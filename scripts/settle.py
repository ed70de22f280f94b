"""Start-up settling after a supply ramp, against the live DC state: the bias outputs, or the skim output."""
import math
import os
import sys

import numpy as np

WINDOW = 0.01

# Each record names its index file and the outputs that it must hold.
RECORDS = {
    "startup": ("startup.txt", ("ib_ctia",)),
    "replica": ("replica_startup.txt", ("iskim",)),
}

# Band that marks the live state of each output, in A. A DC solution outside it is
# the dead state or a failed operating point, and nothing may be measured against it.
# iplace has its own loop on vref, so it can be dead while the core is live.
LIVE_BAND = {
    "ib_ctia": (2.5e-6, 10e-6),
    "ib_cds": (1.0e-6, 4.0e-6),
    "ib_sf": (1.0e-6, 4.0e-6),
    "iplace": (14e-9, 56e-9),
    # The skim returns the pixel current at code 64, 3.2 to 10 uA over the specified range. Dead it
    # gives nothing, and with pg at ground it gives about twice the pixel current.
    "iskim": (2.5e-6, 12e-6),
}

# The last quarter of the record after the ramp must lie inside the window, so that a
# current still drifting at the end of the run cannot pass as settled.
HOLD_FRACTION = 0.25


class SettleError(Exception):
    pass


def read_index(folder, index):
    path = os.path.join(folder, index)
    if not os.path.isfile(path):
        raise SettleError(f"{path} is missing; the deck did not run to its DC reference")
    live = {}
    ramps = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] == "dc" and len(fields) == 3:
                    live[fields[1]] = float(fields[2])
                elif fields[0] == "ramp" and len(fields) == 4:
                    ramps.append((fields[1], float(fields[2]), fields[3]))
                else:
                    raise ValueError
            except ValueError:
                raise SettleError(f"{path} line {number} is garbled: {line.strip()!r}") from None
    if not live:
        raise SettleError(f"{path} holds no DC reference")
    if not ramps:
        raise SettleError(f"{path} names no ramp")
    return live, ramps


def check_live(live, required):
    for name, value in live.items():
        if not math.isfinite(value):
            raise SettleError(f"DC reference {name} is not a number")
        if name in LIVE_BAND:
            low, high = LIVE_BAND[name]
            if not low <= value <= high:
                raise SettleError(f"DC reference {name} = {value:.4g} A lies outside the live band "
                                  f"{low:.3g} to {high:.3g} A, so the operating point is not the live one")
    for name in required:
        if name not in live:
            raise SettleError(f"DC reference {name} is missing")


def read_waveform(path):
    if not os.path.isfile(path):
        raise SettleError(f"waveform {path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
        except ValueError:
            raise SettleError(f"waveform {path} holds a field that is not a number") from None
    if not header or header[0] != "time":
        raise SettleError(f"waveform {path} has no header starting with time")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise SettleError(f"waveform {path} is empty or has rows of the wrong length")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SettleError(f"waveform {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SettleError(f"waveform {path} has time that does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def settle_time(time, current, live, ramp_end, window=None):
    """Seconds after ramp_end from which current stays within window of live (default WINDOW of live)."""
    if time[-1] <= ramp_end:
        raise SettleError("the record ends before the ramp does")
    band = WINDOW * abs(live) if window is None else window
    if not band > 0:
        raise SettleError(f"the settling window {band!r} is not positive")
    after = time >= ramp_end
    t = time[after]
    error = np.abs(current[after] - live) - band
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise SettleError("the current is outside the window at the end of the record")

    # Linear crossing between the last sample outside and the first one that stays inside
    crossing = t[last] + (t[last + 1] - t[last]) * error[last] / (error[last] - error[last + 1])
    if crossing > t[-1] - HOLD_FRACTION * (t[-1] - ramp_end):
        raise SettleError("the current enters the window too late in the record to show that it stays")
    return max(crossing - ramp_end, 0.0)


def measure(folder, record="startup"):
    index, required = RECORDS[record]
    live, ramps = read_index(folder, index)
    check_live(live, required)
    results = {}
    for name, ramp_end, file_name in ramps:
        waveform = read_waveform(os.path.join(folder, file_name))
        worst = 0.0
        for output, value in live.items():
            if output not in waveform:
                raise SettleError(f"waveform {file_name} has no column {output}")
            try:
                worst = max(worst, settle_time(waveform["time"], waveform[output], value, ramp_end))
            except SettleError as error:
                raise SettleError(f"ramp {name}, {output}: {error}") from None
        results[name] = worst
    return results


def main(argv):
    record = argv[1] if len(argv) > 1 else "startup"
    if len(argv) > 2 or record not in RECORDS:
        print(f"usage: settle.py [{' | '.join(RECORDS)}]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = measure(folder, record)
    except SettleError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"settle_{name}_us = {1e6 * value:.3f}")
    print(f"settle_us = {1e6 * max(results.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
