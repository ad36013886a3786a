import argparse
import sys

from gestep.errors import GestepError


def cmd_rules(args):
    from gestep import rules
    out = rules.generate(kit=args.kit, out=args.out or rules.TABLE)
    print(f"wrote {out}")


def cmd_place(args):
    from gestep.place import cli as place_cli
    return place_cli.run(args)


def cmd_solve(args):
    from gestep.place import solve_cli
    return solve_cli.run(args)


def cmd_lib(args):
    from gestep.char import cli as char_cli
    return char_cli.run(args)


def cmd_lef(args):
    from gestep.views import lef
    return lef.run(args)


def cmd_verilog(args):
    from gestep.views import verilog
    return verilog.run(args)


def cmd_datasheet(args):
    from gestep.views import datasheet
    return datasheet.run(args)


def cmd_leakcheck(args):
    from gestep.char import leakcheck
    return leakcheck.run(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gestep")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("rules", help="write the rule table from the kit")
    p.add_argument("--kit", default="ihp-sg13g2")
    p.add_argument("--out")
    p.set_defaults(func=cmd_rules)

    p = sub.add_parser("place", help="place and route cells into layout scripts")
    p.add_argument("cells", nargs="*")
    p.add_argument("--all", action="store_true")
    p.add_argument("--solver", default="cpsat", choices=["cpsat"])
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--out", default="layout")
    p.set_defaults(func=cmd_place)

    p = sub.add_parser("solve", help="solve a cell with z3, or check the CP-SAT solution with z3")
    p.add_argument("cells", nargs="*")
    p.add_argument("--all", action="store_true")
    p.add_argument("--solver", default="z3", choices=["z3"])
    p.add_argument("--check", action="store_true")
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--layout-dir", default="layout")
    p.set_defaults(func=cmd_solve)

    p = sub.add_parser("lef", help="write LEF abstracts from the GDS")
    p.add_argument("cells", nargs="*")
    p.add_argument("--gds-dir", default="build/gds")
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--out", default="lef")
    p.set_defaults(func=cmd_lef)

    p = sub.add_parser("lib", help="characterise the cells into Liberty at the 3.3 V corners")
    p.add_argument("cells", nargs="*")
    p.add_argument("--corner", action="append")
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--limits", default="signoff/gestep.limits.toml")
    p.add_argument("--netlists", default="build/extracted")
    p.add_argument("--lef-dir", default="lef")
    p.add_argument("--out", default="build/lib")
    p.add_argument("--work", default="build/char")
    p.add_argument("--jobs", type=int)
    p.set_defaults(func=cmd_lib)

    p = sub.add_parser("verilog", help="write Verilog models from the CDL and the typical Liberty")
    p.add_argument("cells", nargs="*")
    p.add_argument("--lib", default="lib/typ_3p30V_25C/gestep_typ_3p30V_25C.lib")
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--out", default="verilog")
    p.set_defaults(func=cmd_verilog)

    p = sub.add_parser("datasheet", help="write a datasheet page and a layout picture for every cell")
    p.add_argument("cells", nargs="*")
    p.add_argument("--libs", default="lib")
    p.add_argument("--gds-dir", default="build/gds")
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--lef-dir", default="lef")
    p.add_argument("--out", default="doc/datasheets")
    p.set_defaults(func=cmd_datasheet)

    p = sub.add_parser("leakcheck", help="check every Liberty leakage entry against its own ngspice operating point")
    p.add_argument("--libs", default="lib")
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--netlists", default="build/extracted")
    p.add_argument("--limits", default="signoff/gestep.limits.toml")
    p.add_argument("--work", default="build/leakcheck")
    p.set_defaults(func=cmd_leakcheck)

    args = parser.parse_args(argv)
    try:
        return args.func(args) or 0
    except GestepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
