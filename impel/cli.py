import argparse
import os
import signal
import sys
from pathlib import Path

from impel.verify.points import DEFAULT_SEED


def command_fit(args):
    from impel.device import fit

    fit.run_fit(
        pdk=args.pdk,
        lib=args.lib,
        temp=args.temp,
        vdd=args.vdd,
        cells=Path(args.cells),
        netlist_variant=args.netlist,
        out_dir=Path(args.out),
    )


def command_char(args):
    from impel import char

    run = char.run_leakage_only if args.leakage_only else char.run_char
    run(
        cells=Path(args.cells),
        out_dir=Path(args.output),
        corner=args.corner,
        variant=args.netlist,
        pdk=args.pdk,
        fit_dir=Path(args.fit),
        only=args.only,
    )


def command_verify(args):
    from impel.verify import check

    return check.main(args)


def command_extract(args):
    from impel.cell import extract

    result = extract.extract_cell(args.cell, Path(args.output), pdk=args.pdk)
    print(f"impel extract: {result.path} with {result.transistors} transistors and {result.capacitors} capacitors "
          f"(Magic {result.magic}), log {result.log}")


def command_compare(args):
    from impel import compare

    return compare.main(args)


def command_study(args):
    from impel.study import stack

    return stack.main(args)


ENVIRONMENT = """environment:
  PDK_ROOT    folder that holds sky130A (required)
  IMPEL_JOBS  number of worker processes for ngspice and characterisation
              (default: the core count)
"""

NETLIST_HELP = ("netlist variant: plain is the kit's SPICE netlist, extracted the Magic extraction that "
                "impel extract writes to build/extracted/CELL.spice (default: %(default)s)")


def build_parser():
    parser = argparse.ArgumentParser(
        prog="impel", description="Liberty timing for sky130_fd_sc_hd gates from the charge-based delay model",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="A library is made by impel fit, then impel char with the same cell list, and each cell is\n"
               "checked with impel verify CELL --spice and impel verify CELL --leakage. SIGINT (Ctrl-C) or SIGTERM\n"
               "ends a command with its workers and ngspice runs, and it exits with 130 or 143.\n\n" + ENVIRONMENT,
    )
    commands = parser.add_subparsers(dest="command", required=True)

    # FIT
    fit = commands.add_parser(
        "fit", help="fit the device laws to ngspice DC sweeps",
        description="Fits the device laws to ngspice DC sweeps of every transistor in the listed cells\n"
                    "and writes OUT/CORNER/VARIANT/devices.json.",
        formatter_class=argparse.RawDescriptionHelpFormatter, epilog=ENVIRONMENT,
    )
    fit.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    fit.add_argument("--lib", default="tt",
                     help="process section of the kit's model library, tt, ss, ff, sf or fs (default: %(default)s)")
    fit.add_argument("--temp", type=float, default=25.0, help="temperature in degrees C (default: %(default)s)")
    fit.add_argument("--vdd", type=float, default=1.80, help="supply in V (default: %(default)s)")
    fit.add_argument("--cells", default="cells.txt",
                     help="cell list, one cell a line, # starts a comment (default: %(default)s)")
    fit.add_argument("--netlist", choices=["plain", "extracted"], default="plain", help=NETLIST_HELP)
    fit.add_argument("--out", default="build/fit", help="folder of the device fits (default: %(default)s)")
    fit.set_defaults(handler=command_fit)

    # CHAR
    char = commands.add_parser(
        "char", help="write one Liberty file per cell",
        description="Writes OUTPUT/CORNER/CELL.lib for every cell of the list from the device fit\n"
                    "that impel fit made for the same cells and corner: the timing of every arc, and one\n"
                    "leakage_power group per full input state with cell_leakage_power as their mean, in the\n"
                    "leakage_power_unit of the kit's header. A cell whose current balance does not converge, in\n"
                    "an arc or in an input state, is not written, and the command exits with 1 after the other cells.",
        formatter_class=argparse.RawDescriptionHelpFormatter, epilog=ENVIRONMENT,
    )
    char.add_argument("cells", help="cell list, one cell a line, # starts a comment")
    char.add_argument("-o", "--output", default="build/lib", help="folder of the Liberty files (default: %(default)s)")
    char.add_argument("--corner", default="tt_025C_1v80",
                      help="corner, named as the kit names its Liberty files: process, temperature in degrees C "
                           "and supply in V (default: %(default)s)")
    char.add_argument("--netlist", choices=["plain", "extracted"], default="plain", help=NETLIST_HELP)
    char.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    char.add_argument("--fit", default="build/fit", help="folder of the device fits (default: %(default)s)")
    char.add_argument("--only", action="append", metavar="CELL",
                      help="characterise only this cell of the list (repeatable; default: every cell)")
    char.add_argument("--leakage-only", action="store_true",
                      help="recompute only the leakage of the chosen cells and rewrite its groups in the "
                           "OUTPUT/CORNER/CELL.lib that a full run wrote, every other line kept (default: %(default)s)")
    char.set_defaults(handler=command_char)

    verify = commands.add_parser(
        "verify", help="compare a written per-cell Liberty with ngspice",
        description="Reads build/lib/CORNER/CELL.lib and checks it against ngspice runs of the kit's netlist, with one "
                    "of two checks. --spice compares the delay and transition tables with transients: every arc at its "
                    "table corners, 20 jittered slews with drawn loads, and the zero crossing and Tinref at both end "
                    "loads. A pin's group without a condition is judged against the slowest of its vectors, unless it is "
                    "the table of its only vector. --leakage compares every leakage_power group and cell_leakage_power "
                    "with ngspice .op of every full input state at gmin 1e-18, accepted where a second .op at 1e-16 "
                    "gives the same power within 1 % or 0.01 pW, and every internal node of the .op with the leakage "
                    "balance of the device fit. Needs PDK_ROOT; IMPEL_JOBS sets the number of ngspice sessions run at "
                    "once (default: the cores).",
        epilog="Exit status: 0 when every arc or leakage figure meets its bound and every left-out one stays within its "
               "row, 1 when one misses its bound or is worse than its row, 2 when the check stops before a verdict "
               "(a usage error, a missing or unreadable input, an ngspice reference not accepted, a failed ngspice run "
               "or any other error), 130 or 143 when SIGINT or SIGTERM ends it.",
    )
    verify.add_argument("cell", help="cell name, with or without the kit's prefix")
    check = verify.add_argument_group("check, give exactly one")
    check.add_argument("--spice", action="store_true",
                       help="delay and transition against ngspice transients (default: off)")
    check.add_argument("--leakage", action="store_true",
                       help="leakage power of every input state and the internal node voltages against ngspice .op "
                            "(default: off)")
    verify.add_argument("--seed", type=int, default=None,
                        help=f"with --spice, seed of the jittered points (default: {DEFAULT_SEED}, the one CI uses)")
    verify.add_argument("--pin", action="append", default=[], metavar="PIN",
                        help="with --spice, verify only the arcs of this input (repeatable; default: every input)")
    verify.add_argument("--pending", default=None, metavar="FILE",
                        help="pending list whose arc: rows (--spice) or leak: rows (--leakage) name what the merge "
                             "leaves out of the library; such an arc or cell passes while it stays within the worst "
                             "errors its row records (default: none, everything is judged on its bound)")
    verify.add_argument("--point", action="append", default=[], metavar="PIN:EDGE:SLEW:LOAD",
                        help="with --spice, one point of one arc instead of the dense set: output edge rise or fall, "
                             "slew in ns, load in pF (default: the dense set)")
    verify.add_argument("--corner", default="tt_025C_1v80", help="corner, named as the kit names its Liberty files (default: %(default)s)")
    verify.add_argument("--lib-dir", default="build/lib",
                        help="folder that holds CORNER/CELL.lib, or CORNER_extracted/CELL.lib for --netlist extracted "
                             "(default: %(default)s)")
    verify.add_argument("--netlist", choices=["plain", "extracted"], default="plain",
                        help="netlist variant that the Liberty was characterised on and that ngspice simulates: plain "
                             "is the kit's SPICE netlist, extracted the Magic extraction in build/extracted/CELL.spice "
                             "(default: %(default)s)")
    verify.add_argument("--fit", default="build/fit",
                        help="folder of the device fits, for the closed forms and Tinref (--spice) and the leakage "
                             "balance (--leakage) (default: %(default)s)")
    verify.add_argument("--json", default=None, metavar="FILE",
                        help="record of every point or state (default: build/verify/CORNER/CELL.json for a full --spice "
                             "run with the default seed, build/verify/CORNER/CELL.leakage.json for --leakage, none "
                             "otherwise)")
    verify.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    verify.set_defaults(handler=command_verify)

    # EXTRACT
    extract = commands.add_parser(
        "extract", help="extract a cell's layout with Magic",
        description="Extracts the kit's layout (mag) of one cell with Magic and extract/extract.tcl, with coupling\n"
                    "and ground capacitance and no resistance, into OUTPUT/CELL.spice, and writes Magic's log to\n"
                    "OUTPUT/CELL.log. The subckt must match the kit's SPICE netlist of the cell in its ports, its\n"
                    "device count and every model, w and l. Magic runs in build/runs/extract-CELL.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="environment:\n  PDK_ROOT    folder that holds sky130A (required)\n",
    )
    extract.add_argument("cell", help="cell name, with or without the kit's prefix")
    extract.add_argument("-o", "--output", default="build/extracted",
                         help="folder of the extracted netlists and Magic logs (default: %(default)s)")
    extract.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    extract.set_defaults(handler=command_extract)

    # COMPARE
    compare = commands.add_parser(
        "compare", help="histograms of our written tables against the kit's, from signoff's reference table",
        description="Reads what signoff run signoff/NAME.toml leaves behind for every configuration NAME:\n"
                    "build/signoff/NAME/models/reference.CORNER.csv, report.json, and the library that the report\n"
                    "names, for the slew and load of every entry. Prints per cell and arc a histogram of the signed\n"
                    "error (ours - kit) / |kit| in %, with bin edges at -50, -25, -10, -5, 0, 5, 10, 25 and 50 %.\n"
                    "Each bin holds its lower edge, so an error of exactly 5 % counts in 5 to 10 and one of exactly\n"
                    "-5 % in -5 to 0. Then the median of |error| per arc, cell, table kind and configuration, and the\n"
                    "worst entries. The median over every entry must agree with signoff's figure within 0.001\n"
                    "percentage points.",
        epilog="Exit status: 0 when every configuration's median agrees with signoff's figure, 1 when one does not, "
               "2 when the comparison stops before that (a usage error, a missing configuration folder, report, "
               "table or library, a garbled line or any other error).\n\n"
               "environment:\n  PDK_ROOT    folder that holds sky130A (required)\n",
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    compare.add_argument("--shipped", required=True, metavar="CORNER",
                         help="corner of the kit's shipped tables, named as the kit names its Liberty files: process, "
                              "temperature in degrees C and supply in V, such as tt_025C_1v80; its process part is "
                              "signoff's corner (required; default: none)")
    compare.add_argument("--config", action="append", metavar="NAME",
                         help="configuration whose signoff run in build/signoff/NAME is read (repeatable; "
                              "default: impel and impel_extracted)")
    compare.add_argument("--report", default=None, metavar="FILE",
                         help="Markdown report to write as well, whose analysis section is the text of "
                              "compare-notes.md in the same folder when that file exists (default: none)")
    compare.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    compare.set_defaults(handler=command_compare)

    # STUDY
    study = commands.add_parser(
        "study", help="rebuild a bench of the paper on the kit",
        description="stack: the stacked-device bench of Section III.C (Table 1). A top device over 1 to 4 bottom\n"
                    "devices, in parallel and in series, every gate off, for the hd cells' nfet and pfet. Writes the\n"
                    "top device's source voltage from our current balance and from ngspice .op, with the top\n"
                    "device's threshold, into the report.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="environment:\n  PDK_ROOT    folder that holds sky130A (required)\n",
    )
    study.add_argument("bench", choices=["stack"], help="the bench to rebuild")
    study.add_argument("--corner", default="tt_025C_1v80",
                       help="corner, named as the kit names its Liberty files: process, temperature in degrees C "
                            "and supply in V (default: %(default)s)")
    study.add_argument("--fit", default="build/fit", help="folder of the device fits made by impel fit (default: %(default)s)")
    study.add_argument("-o", "--output", default="reports/stack-bench.md", help="report (default: %(default)s)")
    study.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    study.set_defaults(handler=command_study)
    return parser


class Interrupted(BaseException):
    """SIGINT or SIGTERM, raised in the main process wherever it is waiting."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number
        self.name = signal.Signals(number).name


def dispatch(args):
    # verify and compare keep 1 for a verdict, so that a check which never reached one is told apart
    verdicts = ("verify", "compare")
    no_verdict = 2 if args.command in verdicts else 1
    try:
        status = args.handler(args)
    except Exception as error:  # every command names what failed and exits non-zero
        name = type(error).__name__
        print(f"impel {args.command}: {name}: {error}", file=sys.stderr)
        return no_verdict
    if args.command in verdicts and status not in (0, 1):
        print(f"impel {args.command}: no verdict (the check returned {status!r})", file=sys.stderr)
        return no_verdict
    return int(status or 0)


def main(argv=None):
    owner = os.getpid()

    def interrupt(number, frame):
        # a forked worker runs this handler until its own set-up replaces it, and leaves the signal to this process
        if os.getpid() != owner:
            return
        # later signals are ignored so that the workers are stopped and reaped in one piece
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
        raise Interrupted(number)

    previous = {number: signal.signal(number, interrupt) for number in (signal.SIGINT, signal.SIGTERM)}
    command = "impel"
    try:
        args = build_parser().parse_args(argv)
        command = f"impel {args.command}"
        return dispatch(args)
    except Interrupted as interruption:
        print(f"{command}: interrupted by {interruption.name}, no output is left half-written", file=sys.stderr,
              flush=True)
        return 128 + interruption.number
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


if __name__ == "__main__":
    sys.exit(main())
