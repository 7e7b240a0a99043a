import argparse
import sys
from pathlib import Path

from ztc import ZtcError, characterise, kit, matching, pelgrom, points, size, solve, units
from ztc.output import emit

BUILD = Path("build")
LEVELS_HELP = "ztc, gztc (re-derived forms) or if=X, in any case"


class Parser(argparse.ArgumentParser):
    """argparse that reads -0.5e-3 or -5u after an option as a value, not as an option."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self._negative_number_matcher = units.LOOKS_NUMERIC


def option_type(convert, what):
    """An argparse type from a ztc converter, so that a bad number is a usage error."""
    def parse(text):
        try:
            return convert(text)
        except ZtcError as error:
            raise argparse.ArgumentTypeError(f"{what}: {error}") from None
    parse.__name__ = what
    return parse


BASE = option_type(units.in_base_unit, "number")
MICROMETRES = option_type(units.in_micrometres, "length")
WHOLE = option_type(units.whole_number, "whole number")


def parse_size(text):
    """W/L in um, with an optional finger count: 10/2, 10u/2u or 10/2/5."""
    parts = text.split("/")
    if len(parts) not in (2, 3):
        raise argparse.ArgumentTypeError(f"size {text!r} is not W/L or W/L/FINGERS")
    try:
        w, l = units.in_micrometres(parts[0]), units.in_micrometres(parts[1])
        fingers = units.whole_number(parts[2]) if len(parts) == 3 else 1
    except ZtcError:
        raise argparse.ArgumentTypeError(f"size {text!r} is not W/L or W/L/FINGERS") from None
    return w, l, fingers


# SUBCOMMANDS
def run_characterise(args):
    sizes = args.size or [(w, l, 1) for w, l in kit.DEFAULT_SIZES]
    temps = args.temp or list(kit.TEMPERATURES)
    for path in characterise.characterise(args.device, args.corner, sizes, temps, args.jobs, args.build):
        print(path)


def run_extract(args):
    from ztc import extract
    for path in extract.extract_all(args.build):
        print(path)


def run_solve(args):
    figures = {
        "i_fz": solve.ifz(args.alpha_mu, args.alpha_vt0, args.n),
        "i_fz_rederived": solve.ifz(args.alpha_mu, args.alpha_vt0, args.n, rederived=True),
        "i_fgz": solve.ifgz(args.alpha_mu, args.alpha_vt0, args.n),
        "i_fgz_rederived": solve.ifgz(args.alpha_mu, args.alpha_vt0, args.n, rederived=True),
    }
    figures["overdrive_z_v"] = solve.overdrive(figures["i_fz"], args.n)
    figures["overdrive_z_rederived_v"] = solve.overdrive(figures["i_fz_rederived"], args.n)
    figures["overdrive_gz_v"] = solve.overdrive(figures["i_fgz"], args.n)
    figures["overdrive_gz_rederived_v"] = solve.overdrive(figures["i_fgz_rederived"], args.n)
    if args.tc_i is not None:
        figures["if0"] = solve.if0(args.tc_i, args.alpha_mu, args.alpha_vt0, args.n)
        figures["if0_rederived"] = solve.if0(args.tc_i, args.alpha_mu, args.alpha_vt0, args.n, rederived=True)
    if args.if0 is not None:
        figures["tc_i"] = solve.tc_i(args.if0, args.alpha_mu, args.alpha_vt0, args.n)
        figures["tc_i_rederived"] = solve.tc_i(args.if0, args.alpha_mu, args.alpha_vt0, args.n, rederived=True)
    emit(figures)


def run_crossing(args):
    from ztc import extract
    run = characterise.Run(args.device, args.w, args.l, args.fingers, args.corner, kit.TEMPERATURES)
    sweeps = characterise.run_sweeps([run], args.jobs, args.build)[run]
    params = extract.extract(sweeps, args.device, args.w, args.l, args.fingers, args.corner, sorted(sweeps))
    emit(points.compare(params, sweeps)[1])


def run_report(args):
    from ztc import report
    print(report.write_report(args.build, args.jobs))


def warn_listed_miss(device, level, form="rederived"):
    reason = points.listed_miss(device, level, form)
    if reason:
        print(f"ztc: warning: level {level} ({form} form) is a listed miss for {device}. Its predicted gate "
              f"voltage misses the simulated crossing because {reason}.", file=sys.stderr)


def run_size(args):
    warn_listed_miss(args.device, args.level, args.form)
    figures = size.size_device(args.device, args.current, args.length, args.finger_width, args.level, args.corner,
                               args.form, args.build, args.jobs)
    emit(figures)
    for warning in size.warnings(figures, args.length):
        print(f"ztc: warning: {warning}.", file=sys.stderr)


def run_pelgrom(args):
    coefficients = pelgrom.extract_coefficients(args.build, args.jobs, args.samples, args.seed)
    pelgrom.write_view(pelgrom.view_path(args.build), coefficients)
    for row in coefficients:
        emit({f"{row.device}.{name}": getattr(row, name) for name in pelgrom.COLUMNS[1:9]})


def run_pair(args):
    warn_listed_miss(args.device, args.level)
    emit(matching.size_pair(args.device, args.sigma_vos, args.current, args.level, args.length, args.build))


def run_mirror(args):
    if args.level is not None:
        warn_listed_miss(args.device, args.level)
    emit(matching.size_mirror(args.device, args.sigma_ratio, args.current, args.level, args.length, args.build))


# COMMAND LINE
EXAMPLES = {
    "solve": "ztc solve --alpha-mu -2.5 --alpha-vt0 -0.5e-3 --n 1.3 --if0 15",
    "size": "ztc size --device sg13_lv_nmos --current 5u --length 4 --finger-width 2.1 --level ztc --corner tt",
    "crossing": "ztc crossing --device sg13_lv_nmos --w 2 --l 4 --corner tt",
    "pair": "ztc pair --device sg13_lv_nmos --sigma-vos 2m --current 1u --level ZTC",
    "mirror": "ztc mirror --device sg13_lv_pmos --sigma-ratio 0.005 --current 5u --length 10 --level if=20",
}


def common_options(defaults):
    """--build and --kit, before the command or after it. Only the top level sets the defaults,
    so that an option given before the command is not overwritten by the command's default."""
    options = Parser(add_help=False)
    options.add_argument("--build", type=Path, default=BUILD if defaults else argparse.SUPPRESS,
                         help="build folder (default build)")
    options.add_argument("--kit", default=kit.KIT if defaults else argparse.SUPPRESS,
                         help=f"process kit (only {kit.KIT})")
    return options


def add_command(commands, name, run, help_text):
    example = f"example:\n  {EXAMPLES[name]}" if name in EXAMPLES else None
    step = commands.add_parser(name, help=help_text, description=help_text, epilog=example,
                               formatter_class=argparse.RawDescriptionHelpFormatter,
                               parents=[common_options(False)])
    step.set_defaults(run=run)
    return step


def parser():
    top = Parser(prog="ztc", description="ZTC and GZTC bias points of the ihp-sg13g2 MOSFETs. Every number "
                 "takes a SPICE suffix (2u is 2e-6 of the unit in the help), and a bare number is in that unit.",
                 parents=[common_options(True)])
    commands = top.add_subparsers(dest="command", required=True)
    jobs = {"type": WHOLE, "default": characterise.cores(), "help": "parallel runs (default: the cores)"}

    step = add_command(commands, "characterise", run_characterise, "sweep the kit's devices over temperature")
    step.add_argument("--device", nargs="+", default=list(kit.DEVICES))
    step.add_argument("--corner", nargs="+", default=list(kit.CORNERS))
    step.add_argument("--size", nargs="+", type=parse_size, help="W/L[/FINGERS] in um (default 2/4 10/2 10/10)")
    step.add_argument("--temp", nargs="+", type=BASE, help="temperatures in C (default -40 to 125 in 15 C steps)")
    step.add_argument("--jobs", **jobs)

    add_command(commands, "extract", run_extract, "n, VT0, IS, alpha_VT0 and alpha_mu from the sweeps")

    step = add_command(commands, "solve", run_solve, "ZTC and GZTC levels from given parameters")
    step.add_argument("--alpha-mu", type=BASE, required=True, help="mobility exponent, e.g. -2.5")
    step.add_argument("--alpha-vt0", type=BASE, required=True, help="threshold slope in V/K, e.g. -0.5e-3 or -0.5m")
    step.add_argument("--n", type=BASE, required=True, help="slope factor, e.g. 1.3")
    step.add_argument("--tc-i", type=BASE, help="current temperature coefficient in 1/K, for i_f0 (Eq. 2.89)")
    step.add_argument("--if0", type=BASE, help="level i_f0, for its TC_I (Eq. 2.89)")

    step = add_command(commands, "crossing", run_crossing, "predicted VGZ and VGGZ against the simulated crossings")
    step.add_argument("--device", required=True)
    step.add_argument("--w", type=MICROMETRES, required=True, help="total W in um, the kit's w over all fingers")
    step.add_argument("--l", type=MICROMETRES, required=True, help="L in um")
    step.add_argument("--fingers", type=WHOLE, default=1)
    step.add_argument("--corner", required=True)
    step.add_argument("--jobs", **jobs)

    step = add_command(commands, "report", run_report, "tables and plots of every device, size and corner")
    step.add_argument("--jobs", **jobs)

    step = add_command(commands, "size", run_size, "W, L and fingers for a current at a ZTC, GZTC or given "
                       "level; prints w_total and w_finger in um, then the bias point of the drawn device from its "
                       "simulation (vgz_simulated, vggz_simulated, or vgs_simulated, the gate voltage of the current "
                       "at 27 C), the prediction beside it and their difference. It warns when they differ by more "
                       f"than {size.WARN_V * 1e3:g} mV or L lies outside the characterised lengths")
    step.add_argument("--device", required=True)
    step.add_argument("--current", type=BASE, required=True, help="drain current in A (5e-6 or 5u)")
    step.add_argument("--length", type=MICROMETRES, required=True, help="L in um")
    step.add_argument("--finger-width", type=MICROMETRES, required=True, help="width of one finger in um")
    step.add_argument("--level", required=True, help=LEVELS_HELP)
    step.add_argument("--corner", required=True)
    step.add_argument("--form", type=str.lower, choices=points.FORMS, default="rederived",
                      help="printed or re-derived level equations (default rederived)")
    step.add_argument("--jobs", **jobs)

    step = add_command(commands, "pelgrom", run_pelgrom, "area, width and length terms of sigma(dVT) and "
                       "sigma(dbeta/beta) of both devices by a fixed-seed Monte Carlo")
    step.add_argument("--samples", type=WHOLE, default=pelgrom.SAMPLES,
                      help=f"pairs per size (default {pelgrom.SAMPLES})")
    step.add_argument("--seed", type=WHOLE, default=pelgrom.SEED,
                      help=f"seed of the first size, the others take the next seeds (default {pelgrom.SEED})")
    step.add_argument("--jobs", **jobs)

    step = add_command(commands, "pair", run_pair, "size of a differential pair for an input offset sigma")
    step.add_argument("--device", required=True)
    step.add_argument("--sigma-vos", type=BASE, required=True, help="input offset sigma in V (2e-3 or 2m)")
    step.add_argument("--current", type=BASE, required=True, help="drain current of each device in A")
    step.add_argument("--level", required=True, help=LEVELS_HELP)
    step.add_argument("--length", type=MICROMETRES, help="L in um (default: from the level and the area)")

    step = add_command(commands, "mirror", run_mirror, "size of a current mirror pair for a current ratio sigma")
    step.add_argument("--device", required=True)
    step.add_argument("--sigma-ratio", type=BASE, required=True, help="sigma of dI/I, e.g. 0.01")
    step.add_argument("--current", type=BASE, required=True, help="drain current of each device in A")
    step.add_argument("--length", type=MICROMETRES,
                      help="L in um (default: from the level and the area, or without a level the longest "
                           "characterised L)")
    step.add_argument("--level", help=f"{LEVELS_HELP}; without it W is the narrowest that meets the sigma")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit.check_kit(args.kit)
        args.run(args)
    except ZtcError as error:
        print(f"ztc: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
