import sys
import time

from column_bench import BenchError
from trim_bench import CONSTANTS, Column, environment, figure_lines, read_target
from trim_search import TrimError, search_code, search_dark_level, target_current

# The full search on integrated dark levels may end one code from the DC search, since the chain's
# gain and pedestal map the DC readings to dark levels only within the fit's residual.
MOST_CODES_APART = 1


def main():
    folder, header, netlist, _ = environment()
    constants = read_target(CONSTANTS)
    start = time.monotonic()
    column = Column(folder, header, netlist)
    try:
        # DC SEARCH
        target_na = target_current(constants["target_mv"], constants["gain_mv_per_na"], constants["pedestal_mv"])
        dc_code, _ = search_code(column.current_na, target_na)

        # FULL SEARCH ON INTEGRATED DARK LEVELS
        code, readings = search_dark_level(lambda code: column.integrate(code)["dark_mv"], constants["target_mv"])
    finally:
        column.close()
        column.record(time.monotonic() - start)

    figures = {**column.bias, "dc_code": dc_code, "integrated_code": code, "codes_apart": abs(code - dc_code),
               "integrations": len(readings),
               "integrated_dark_error_mv": column.darks[code]["dark_mv"] - constants["target_mv"]}
    print(figure_lines(figures))
    if abs(code - dc_code) > MOST_CODES_APART:
        raise BenchError(f"the integrated search ended on code {code}, {abs(code - dc_code)} codes from the "
                         f"DC search's code {dc_code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError) as error:
        print(f"trim_integrated: {error}", file=sys.stderr)
        sys.exit(1)
