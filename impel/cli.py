import argparse
import sys
from pathlib import Path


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

    char.run_char(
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


def build_parser():
    parser = argparse.ArgumentParser(prog="impel", description="Liberty timing for sky130_fd_sc_hd gates from the charge-based delay model")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="fit the device laws to ngspice DC sweeps")
    fit.add_argument("--pdk", default="sky130A")
    fit.add_argument("--lib", default="tt", help="process section of the kit's model library")
    fit.add_argument("--temp", type=float, default=25.0)
    fit.add_argument("--vdd", type=float, default=1.80)
    fit.add_argument("--cells", default="cells.txt")
    fit.add_argument("--netlist", choices=["plain", "extracted"], default="plain")
    fit.add_argument("--out", default="build/fit")
    fit.set_defaults(handler=command_fit)

    char = commands.add_parser("char", help="write one Liberty file per cell")
    char.add_argument("cells")
    char.add_argument("-o", "--output", default="build/lib")
    char.add_argument("--corner", default="tt_025C_1v80")
    char.add_argument("--netlist", choices=["plain", "extracted"], default="plain")
    char.add_argument("--pdk", default="sky130A")
    char.add_argument("--fit", default="build/fit")
    char.add_argument("--only", action="append", metavar="CELL", help="characterise only this cell of the list")
    char.set_defaults(handler=command_char)

    verify = commands.add_parser("verify", help="compare a written per-cell Liberty with ngspice")
    verify.add_argument("cell")
    verify.add_argument("--spice", action="store_true", help="delay and slew against ngspice transients")
    verify.add_argument("--point", action="append", default=[], metavar="PIN:EDGE:SLEW:LOAD",
                        help="one off-grid point of one arc (output edge, slew in ns, load in pF)")
    verify.add_argument("--corner", default="tt_025C_1v80")
    verify.add_argument("--netlist", choices=["plain", "extracted"], default="plain")
    verify.add_argument("--lib-dir", default="build/lib")
    verify.add_argument("--seed", type=int, default=1)
    verify.set_defaults(handler=command_verify)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        status = args.handler(args)
    except Exception as error:  # every command names what failed and exits non-zero
        name = type(error).__name__
        print(f"impel {args.command}: {name}: {error}", file=sys.stderr)
        return 1
    return int(status or 0)


if __name__ == "__main__":
    sys.exit(main())
