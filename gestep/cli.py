import argparse
import sys

from gestep.char import spice
from gestep.errors import GestepError, missing_module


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


def cmd_between(args):
    from gestep.char import between
    return between.run(args)


def cmd_held(args):
    from gestep.char import held
    return held.run(args)


def cmd_sizing(args):
    from gestep.char import sizing
    return sizing.run(args)


def cmd_kpex(args):
    from gestep.char import kpex
    return kpex.run(args)


def cmd_shifters(args):
    from gestep.char import shifters
    return shifters.run(args)


def cmd_standby(args):
    from gestep.char import standby
    return standby.run(args)


def cmd_leakage(args):
    from gestep.char import leakage
    return leakage.run(args)


def count(text):
    """A worker count: a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers; give 1 or more")
    return value


def option(parser, *flags, help, **settings):
    if settings.get("default") is not None:
        help += " (default: %(default)s)"
    parser.add_argument(*flags, help=help, **settings)


def cell_arguments(parser, all_cells=False):
    text = "short cell names such as nand2_1 (gestep_nand2_1 is taken too)"
    if all_cells:
        parser.add_argument("cells", nargs="*", help=text)
        parser.add_argument("--all", action="store_true", help="every gestep_*.cdl in --cells-dir")
    else:
        parser.add_argument("cells", nargs="*", help=text + "; none means every cell in --cells-dir")
    option(parser, "--cells-dir", default="cells", help="folder of the CDL netlists")


def liberty_check_options(parser, work):
    """Options of a check that simulates the Liberty of every corner again."""
    option(parser, "--libs", default="lib", help="folder of the Liberty, one folder per corner")
    option(parser, "--cells-dir", default="cells", help="folder of the CDL netlists")
    option(parser, "--netlists", default="build/extracted", help="folder of the netlists from signoff extract")
    option(parser, "--limits", default="signoff/gestep.limits.toml", help="table of the corners")
    option(parser, "--work", default=work, help="folder of the ngspice runs")
    option(parser, "--jobs", type=count, default=spice.workers(),
           help="ngspice runs at once; the CPUs this process may use")


def parser():
    top = argparse.ArgumentParser(prog="python -m gestep",
                                  description="Generators of the gestep thick-oxide cells for IHP SG13G2.")
    sub = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    p = sub.add_parser("rules", help="write the rule table from the kit",
                       description="Write the rule table from the kit's DRC value table and layer map under PDK_ROOT.")
    option(p, "--kit", default="ihp-sg13g2", help="kit under PDK_ROOT")
    option(p, "--out", help="table to write (default: the package's gestep/rules/sg13g2.toml)")
    p.set_defaults(func=cmd_rules)

    p = sub.add_parser("place", help="place and route cells into layout scripts",
                       description="Place and route each cell with CP-SAT and write its KLayout layout script. "
                                   "With --all or --check, z3 also checks every script and the closure table "
                                   "is printed.")
    cell_arguments(p, all_cells=True)
    option(p, "--solver", default="cpsat", choices=["cpsat"], help="solver")
    p.add_argument("--check", action="store_true",
                   help="check every written script with z3 and print the closure table, as --all does")
    option(p, "--out", default="layout", help="folder of the layout scripts; the committed view is layout/")
    option(p, "--pending", help="pending list whose plan:place:CELL rows name cells that may fail the z3 check; "
                                "they are printed as listed misses and do not fail the command")
    option(p, "--limit", type=int, default=None,
           help="placements that the loop tries before the cell counts as not closed (default: the loop's own)")
    p.set_defaults(func=cmd_place)

    p = sub.add_parser("solve", help="solve a cell with z3, or check the CP-SAT solution with z3",
                       description="Without --check, solve each cell with both solvers and compare the objectives. "
                                   "With --check, hold the layout script's solution to every constraint in z3 and "
                                   "prove that no layout scores lower.")
    cell_arguments(p, all_cells=True)
    option(p, "--solver", default="z3", choices=["z3"], help="solver")
    p.add_argument("--check", action="store_true", help="check the solution in the layout script")
    option(p, "--layout-dir", default="layout", help="folder of the layout scripts for --check")
    option(p, "--pending", help="pending list whose plan:place:CELL rows name cells whose z3 proof may stay "
                                "undecided; they are printed as listed misses and do not fail --check")
    p.set_defaults(func=cmd_solve)

    p = sub.add_parser("lef", help="write LEF abstracts from the GDS",
                       description="Write a LEF abstract for each cell from its GDS, and the site LEF.")
    cell_arguments(p)
    option(p, "--gds-dir", default="build/gds", help="folder of the cell GDS")
    option(p, "--out", default="lef", help="folder of the LEF")
    p.set_defaults(func=cmd_lef)

    p = sub.add_parser("lib", help="characterise the cells into Liberty at the 3.3 V corners",
                       description="Simulate the extracted netlists with ngspice and write one Liberty per corner. "
                                   "PDK_ROOT must hold the kit and ngspice must be on PATH.")
    cell_arguments(p)
    p.add_argument("--corner", action="append", help="a corner of --limits, repeatable (default: every corner)")
    option(p, "--limits", default="signoff/gestep.limits.toml", help="table of the corners")
    option(p, "--netlists", default="build/extracted", help="folder of the netlists from signoff extract")
    option(p, "--lef-dir", default="lef", help="folder of the LEF, which gives each cell's area")
    option(p, "--out", default="build/lib", help="folder of the Liberty, one folder per corner")
    option(p, "--work", default="build/char", help="folder of the ngspice runs")
    option(p, "--jobs", type=count, default=spice.workers(), help="ngspice runs at once; the CPUs this process may use")
    p.set_defaults(func=cmd_lib)

    p = sub.add_parser("verilog", help="write Verilog models from the CDL and the typical Liberty",
                       description="Write a functional Verilog model with a specify block for each cell.")
    cell_arguments(p)
    option(p, "--lib", default="lib/typ_3p30V_25C/gestep_typ_3p30V_25C.lib", help="Liberty of the delays")
    option(p, "--out", default="verilog", help="folder of the models")
    p.set_defaults(func=cmd_verilog)

    p = sub.add_parser("datasheet", help="write a datasheet page and a layout picture for every cell",
                       description="Write one Markdown page and one PNG of the layout for each cell.")
    cell_arguments(p)
    option(p, "--libs", default="lib", help="folder of the Liberty, one folder per corner")
    option(p, "--gds-dir", default="build/gds", help="folder of the cell GDS")
    option(p, "--lef-dir", default="lef", help="folder of the LEF")
    option(p, "--out", default="doc/datasheets", help="folder of the pages")
    p.set_defaults(func=cmd_datasheet)

    p = sub.add_parser("leakcheck", help="check every Liberty leakage entry against its own ngspice operating point",
                       description="Run one .op for every leakage entry of the Liberty and compare, within 5 % "
                                   "or 0.1 fA per supply. PDK_ROOT must hold the kit and ngspice must be on PATH.")
    liberty_check_options(p, "build/leakcheck")
    p.set_defaults(func=cmd_leakcheck)

    p = sub.add_parser("between", help="check every delay and slew table between its grid points against ngspice",
                       description="Run every timing arc of the Liberty at the geometric mean of each pair of "
                                   "neighbouring slews and loads, and compare with the table's bilinear value, "
                                   "within 5 %% or 2 ps. PDK_ROOT must hold the kit and ngspice must be on PATH.")
    liberty_check_options(p, "build/between")
    option(p, "--pending", help="pending list whose plan:between rows name the tables that may miss; they are "
                                "printed as listed misses and do not fail the check")
    p.set_defaults(func=cmd_between)

    p = sub.add_parser("held", help="a shifter's fall after its input was held high, against the Liberty",
                       description="Run the fall of a shifter from the DC state with its input high, and after "
                                   "holds of the input high, at every grid point of the Liberty's cell_fall, and "
                                   "print the largest errors in percent (0 within 2 ps). It runs as a signoff "
                                   "command bench, which sets SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, "
                                   "SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VDDL.")
    p.add_argument("cell", help="short cell name such as ls_wilson_1")
    option(p, "--cells-dir", default="cells", help="folder of the CDL netlists")
    option(p, "--libs", default="lib", help="folder of the Liberty, one folder per corner")
    p.set_defaults(func=cmd_held)

    p = sub.add_parser("sizing", help="estimate each stage's delay from the schematic and set it beside ngspice",
                       description="Estimate TP = Ctotal * (swing / 2) / I for every stage of each cell's *.STAGE "
                                   "lines from ngspice .op runs of the schematic, run one transient per cell for "
                                   "the real delays, and write one report for all the cells. PDK_ROOT must hold "
                                   "the kit and ngspice must be on PATH.")
    p.add_argument("cells", nargs="+", help="short cell names such as ls_wilson_1 (gestep_ls_wilson_1 is taken "
                                            "too), each named once")
    p.add_argument("--corner", action="append", help="a corner of --limits, repeatable (default: every corner)")
    option(p, "--cells-dir", default="cells", help="folder of the CDL netlists")
    option(p, "--limits", default="signoff/gestep.toml", help="table of the corners, with the files it includes")
    option(p, "--out", default="doc/reports/sizing.rst", help="report to write")
    option(p, "--work", default="build/sizing", help="folder of the ngspice runs")
    option(p, "--jobs", type=count, default=spice.workers(), help="ngspice runs at once; the CPUs this process may use")
    p.set_defaults(func=cmd_sizing)

    p = sub.add_parser("kpex", help="extract the shifters a second time with klayout-pex",
                       description="Extract each cell with klayout-pex (2.5D engine, RC, the kit's ihp-sg13g2 "
                                   "technology), name its nets from kpex's own LVS and check its devices against "
                                   "the CDL. kpex comes from KPEX or build/kpex-venv.")
    p.add_argument("cells", nargs="*", help="short cell names such as ls_wilson_1; none means every shifter "
                                            "(every CDL with a VDDL port)")
    option(p, "--cells-dir", default="cells", help="folder of the CDL netlists")
    option(p, "--gds-dir", default="build/gds", help="folder of the cell GDS")
    option(p, "--out", default="build/kpex", help="folder of the renamed netlists")
    option(p, "--work", default="build/kpex/runs", help="folder of the kpex runs")
    p.set_defaults(func=cmd_kpex)

    p = sub.add_parser("shifters", help="run the shifter benches on both extractions and the kit's LevelUp",
                       description="Run each shifter's edge, static, lowest-VDDL and VDDL-off benches on the "
                                   "netlists of signoff extract (Magic) and klayout-pex, and the kit's "
                                   "sg13g2_LevelUp on the same benches, at the typical and slow corners and two "
                                   "loads; set the shifters and the kit side by side with their areas, set the "
                                   "stage estimates beside the extracted delays, and write the report.")
    p.add_argument("cells", nargs="*", help="short cell names; none means every shifter")
    option(p, "--netlist", default="both", choices=["magic", "kpex", "both"], help="extractions to run")
    option(p, "--cells-dir", default="cells", help="folder of the CDL netlists")
    option(p, "--magic", default="build/extracted", help="folder of the netlists from signoff extract")
    option(p, "--kpex", default="build/kpex", help="folder of the netlists from python -m gestep kpex")
    option(p, "--libs", default="lib", help="folder of the Liberty, one folder per corner, for the energy check")
    option(p, "--lef-dir", default="lef", help="folder of the LEF abstracts, whose SIZE gives each cell's area")
    option(p, "--pending", help="pending list that must hold a plan:kpex row for every difference beyond 15 %% "
                                "and no row for a difference that is gone")
    option(p, "--limits", default="signoff/gestep.toml", help="table of the corners, with the files it includes")
    option(p, "--out", default="doc/reports/shifters.rst", help="report to write")
    option(p, "--work", default="build/shifters", help="folder of the ngspice runs")
    option(p, "--jobs", type=count, default=spice.workers(), help="ngspice runs at once; the CPUs this process may use")
    p.set_defaults(func=cmd_shifters)

    p = sub.add_parser("standby", help="choose the standby supply from DC transfer and delay sweeps",
                       description="Sweep VDD from 0.2 V to 3.3 V for every logic cell at five processes and three "
                                   "temperatures, find each cell's lowest supply with both noise margins at 25 %% "
                                   "of VDD and its delay into 20 fF under 1 us, set V_sb, and write the report and "
                                   "the standby sign-off configuration.")
    p.add_argument("cells", nargs="*", help="short cell names; none means every logic cell")
    option(p, "--cells-dir", default="cells", help="folder of the CDL netlists")
    option(p, "--netlists", default="build/extracted", help="folder of the netlists from signoff extract")
    option(p, "--out", default="doc/reports/standby.rst", help="report to write")
    option(p, "--config", default="signoff/gestep_standby.toml", help="standby configuration to write")
    option(p, "--work", default="build/standby", help="folder of the ngspice runs")
    option(p, "--jobs", type=count, default=spice.workers(), help="ngspice runs at once; the CPUs this process may use")
    p.set_defaults(func=cmd_standby)

    p = sub.add_parser("leakage", help="set our inverter and NAND2 leakage beside the kit's 1.2 V cells",
                       description="Run one .op for every input state of gestep_inv_1 and gestep_nand2_1 and of the "
                                   "kit's sg13g2_inv_1 and sg13g2_nand2_1 (extracted by klayout-pex) at 1.2 V, and "
                                   "of ours at the standby supply and 3.3 V, at four corners, and write the report.")
    option(p, "--cells-dir", default="cells", help="folder of the CDL netlists")
    option(p, "--netlists", default="build/extracted", help="folder of the netlists from signoff extract")
    option(p, "--standby", default="signoff/gestep_standby.toml", help="standby configuration, for V_sb")
    option(p, "--out", default="doc/reports/leakage.rst", help="report to write")
    option(p, "--work", default="build/leakage", help="folder of the runs")
    option(p, "--jobs", type=count, default=spice.workers(), help="ngspice runs at once; the CPUs this process may use")
    p.set_defaults(func=cmd_leakage)
    return top


def main(argv=None):
    top = parser()
    args = top.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    if getattr(args, "all", False) and args.cells:
        top.error(f"{args.command}: name cells or give --all, not both")
    try:
        return args.func(args) or 0
    except GestepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("error: interrupted", file=sys.stderr)
        return 130
    except OSError as error:
        # an unwritable output folder, say; anything without a path is a fault of ours
        if error.filename is None:
            raise
        print(f"error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except ModuleNotFoundError as error:
        line = missing_module(error)
        if line is None:
            raise
        print(f"error: {line}", file=sys.stderr)
        return 1
