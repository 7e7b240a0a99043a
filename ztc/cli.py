import argparse
import sys
from pathlib import Path

from ztc import ZtcError, characterise, kit, pelgrom, size, solve

BUILD = Path("build")


def parse_size(text):
    """W/L in um, with an optional finger count: 10/2 or 10/2/5."""
    parts = text.split("/")
    if len(parts) not in (2, 3):
        raise argparse.ArgumentTypeError(f"size {text!r} is not W/L or W/L/FINGERS")
    try:
        w, l = float(parts[0]), float(parts[1])
        fingers = int(parts[2]) if len(parts) == 3 else 1
    except ValueError:
        raise argparse.ArgumentTypeError(f"size {text!r} is not W/L or W/L/FINGERS") from None
    return w, l, fingers


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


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
        figures["i_f0"] = solve.if0(args.tc_i, args.alpha_mu, args.alpha_vt0, args.n)
        figures["i_f0_rederived"] = solve.if0(args.tc_i, args.alpha_mu, args.alpha_vt0, args.n, rederived=True)
    if args.if0 is not None:
        figures["tc_i"] = solve.tc_i(args.if0, args.alpha_mu, args.alpha_vt0, args.n)
        figures["tc_i_rederived"] = solve.tc_i(args.if0, args.alpha_mu, args.alpha_vt0, args.n, rederived=True)
    emit(figures)


def run_crossing(args):
    from ztc import extract, points
    run = characterise.Run(args.device, args.w, args.l, args.fingers, args.corner, kit.TEMPERATURES)
    sweeps = characterise.run_sweeps([run], args.jobs, args.build)[run]
    params = extract.extract(sweeps, args.device, args.w, args.l, args.fingers, args.corner, sorted(sweeps))
    emit(points.compare(params, sweeps)[1])


def run_report(args):
    from ztc import report
    print(report.write_report(args.build))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ztc", description="ZTC and GZTC bias points of the ihp-sg13g2 MOSFETs")
    parser.add_argument("--build", type=Path, default=BUILD, help="build folder (default build)")
    parser.add_argument("--kit", default=kit.KIT, help=f"process kit (only {kit.KIT})")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="sweep the kit's devices over temperature")
    step.add_argument("--device", nargs="+", default=list(kit.DEVICES))
    step.add_argument("--corner", nargs="+", default=list(kit.CORNERS))
    step.add_argument("--size", nargs="+", type=parse_size, help="W/L[/FINGERS] in um (default 2/4 10/2 10/10)")
    step.add_argument("--temp", nargs="+", type=float, help="temperatures in C (default -40 to 125 in 15 C steps)")
    step.add_argument("--jobs", type=int, default=characterise.cores())
    step.set_defaults(run=run_characterise)

    step = commands.add_parser("extract", help="n, VT0, IS, alpha_VT0 and alpha_mu from the sweeps")
    step.set_defaults(run=run_extract)

    step = commands.add_parser("solve", help="ZTC and GZTC levels from given parameters")
    step.add_argument("--alpha-mu", type=float, required=True)
    step.add_argument("--alpha-vt0", type=float, required=True, help="V/K, e.g. -0.5e-3")
    step.add_argument("--n", type=float, required=True)
    step.add_argument("--tc-i", type=float, help="current temperature coefficient in 1/K, for i_f0 (Eq. 2.89)")
    step.add_argument("--if0", type=float, help="level i_f0, for its TC_I (Eq. 2.89)")
    step.set_defaults(run=run_solve)

    step = commands.add_parser("crossing", help="predicted VGZ and VGGZ against the simulated crossings")
    step.add_argument("--device", required=True)
    step.add_argument("--w", type=float, required=True)
    step.add_argument("--l", type=float, required=True)
    step.add_argument("--fingers", type=int, default=1)
    step.add_argument("--corner", required=True)
    step.add_argument("--jobs", type=int, default=characterise.cores())
    step.set_defaults(run=run_crossing)

    step = commands.add_parser("report", help="tables and plots of every device, size and corner")
    step.set_defaults(run=run_report)

    size.add_commands(commands)
    pelgrom.add_commands(commands)

    args = parser.parse_args(argv)
    try:
        kit.check_kit(args.kit)
        args.run(args)
    except ZtcError as error:
        print(f"ztc: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
