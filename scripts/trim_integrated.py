import sys

from column_bench import BenchError
from trim_bench import CONSTANTS, BenchDie, environment, figure_lines, read_target, recorded_column
from trim_search import TrimError, after_load, search_code, search_die_dark_level, target_current

# The full search on integrated dark levels may end one code from the DC search, since the chain's
# gain and pedestal map the DC readings to dark levels only within the fit's residual.
MOST_CODES_APART = 1


def main():
    folder, header, netlist, _ = environment()
    constants = read_target(CONSTANTS)
    with recorded_column(folder, header, netlist) as column:
        die = BenchDie(column)

        # DC SEARCH
        target_na = target_current(constants["target_mv"], constants["gain_mv_per_na"], constants["pedestal_mv"])
        dc_code, _ = search_code(after_load(die, die.read_current), target_na)

        # FULL SEARCH ON INTEGRATED DARK LEVELS
        code, readings = search_die_dark_level(die, constants["target_mv"])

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
