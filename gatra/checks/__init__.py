import argparse
import sys


def command(argv, name, description, check_files, summary, error):
    """Runs a check over GDS files from the command line: 0 when every item passes, 1 when one fails,
    2 when the input cannot be judged (error raised), in which case nothing is judged."""
    parser = argparse.ArgumentParser(prog=f"python -m gatra.checks.{name}", description=description)
    parser.add_argument("gds", nargs="+", help="GDS files written by gatra.tile.Tile.write_gds")
    arguments = parser.parse_args(argv)
    try:
        results = check_files(arguments.gds)
    except error as problem:
        print(f"{name} ERROR: {problem}", file=sys.stderr)
        print(f"{name} ERROR: nothing judged")
        return 2
    for result in results:
        print(result.line())
    print(summary(results))
    return 0 if all(result.passed for result in results) else 1
