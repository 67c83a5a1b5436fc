import argparse
import sys
from pathlib import Path

from gatra.sizing import nss, ota_op, report


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m gatra.sizing",
                                     description="Sizing report of the first-order NSS.")
    parser.add_argument("--stage", type=Path, help="TOML file of stage parameters (default: the architecture's)")
    parser.add_argument("--ota", type=Path, default=ota_op.FIGURES_FILE, help="OTA figures file")
    parser.add_argument("--write", type=Path, help="write the report to this file instead of printing it")
    commands = parser.add_subparsers(dest="command")
    measure = commands.add_parser("measure", help="run the OTA's operating points and write its figures")
    measure.add_argument("--netlist", type=Path, default=ota_op.NETLIST)
    measure.add_argument("--runs", type=Path, default=ota_op.ROOT / "build" / "sizing",
                         help="folder for the ngspice runs, one folder each")
    measure.add_argument("--write", type=Path, required=True, dest="figures")
    options = parser.parse_args(arguments)

    try:
        if options.command == "measure":
            figures = ota_op.measure(options.netlist, options.runs)
            command = "python -m gatra.sizing measure --write " + str(options.figures)
            options.figures.write_text(ota_op.dumps(figures, command))
            print(f"wrote {options.figures}")
            return 0
        stage = nss.load_stage(options.stage) if options.stage else nss.ARCHITECTURE
        text, failures = report.build(stage, options.ota)
        stale = ota_op.freshness(ota_op.load(options.ota))
    except nss.SizingError as error:
        print(f"gatra.sizing: {error}", file=sys.stderr)
        return 2

    if options.write:
        options.write.write_text(text)
    else:
        sys.stdout.write(text)
    if stale:
        print(f"gatra.sizing: the OTA figures come from {stale}", file=sys.stderr)
    if failures:
        print(f"gatra.sizing: failed checks: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
