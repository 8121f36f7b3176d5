import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "meas"))
# spicedata pins numpy to one thread, so it comes first
from spicedata import DataError, format_figures, read_wrdata
import command_bench
from command_bench import BenchError

import vref_trim

DECK = ROOT / "benches" / "trim.sp"
DATA = ("trim_codes.dat", "trim_tc.dat")
SEARCH_TEMPERATURE = 27.0
NGSPICE_MINUTES = 10


def environment(name):
    return command_bench.environment(name, "trim")


def write_deck(path, header, netlist):
    path.write_text(command_bench.deck_text(DECK.read_text().splitlines(), DECK.parent, header, netlist))


def ngspice(deck, directory):
    return command_bench.ngspice(deck, directory, NGSPICE_MINUTES)


def check_temperatures(log_text, sweep):
    # a temperature that ngspice did not take would leave every point at the corner's own
    ran = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log_text)]
    distinct = [value for index, value in enumerate(ran) if index == 0 or value != ran[index - 1]]
    expected = [SEARCH_TEMPERATURE, *sweep.tolist()]
    if len(distinct) != len(expected) or any(abs(seen - wanted) > 1e-6 for seen, wanted in zip(distinct, expected)):
        raise BenchError(f"ngspice ran at {', '.join(f'{value:g}' for value in distinct)} C, not at 27 C for the "
                         "search and then at each temperature of the sweep")


def main():
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # stale data from an earlier run must not pass as this one's
    for name in DATA:
        (directory / name).unlink(missing_ok=True)

    deck = directory / "trim.sp"
    write_deck(deck, header, netlist)
    log_text = ngspice(deck, directory)

    codes, sweep = (read_wrdata(directory / name) for name in DATA)
    check_temperatures(log_text, vref_trim.temperature_sweep(sweep)[1])
    figures, notes = vref_trim.measure(codes, sweep)
    print("\n".join(format_figures(figures, notes)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DataError) as error:
        print(f"benches/trim.py: {error}", file=sys.stderr)
        sys.exit(1)
