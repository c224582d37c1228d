"""Command line of Kisaro."""

import argparse
import json
import sys
from pathlib import Path

from kisaro import fit, kits, noise, predict, size, spice, sweep, units
from kisaro.model import ROOM_K

ROOT = Path(__file__).resolve().parents[1]
FEEDBACK_RATIO = 20


def parser():
    top = argparse.ArgumentParser(prog="kisaro", description="CSA input transistor sizing")
    commands = top.add_subparsers(dest="command", required=True)

    fitting = commands.add_parser("fit", help="fit the model to the kit's device in ngspice")
    fitting.add_argument("--kit", required=True)
    fitting.add_argument("--lengths", nargs="+", type=float, help="drawn lengths in um")
    fitting.add_argument("--jobs", type=int, help="workers, nproc by default")
    fitting.add_argument("--output", help="kits/KIT/fit.json by default")

    sizing = commands.add_parser("size", help="sweep rho and width at fixed power")
    sizing.add_argument("--kit", required=True)
    sizing.add_argument("--power", required=True, help="drain power of the input device (W)")
    sizing.add_argument("--cdet", required=True, help="detector capacitance (F)")
    sizing.add_argument("--tpeak", required=True, help="peaking time of the CR-RC (s)")
    sizing.add_argument("--cf", default="100f", help="feedback capacitance (F)")
    sizing.add_argument("--cpar", default="0", help="other capacitance at the input (F)")
    sizing.add_argument("--leakage", default="0", help="detector leakage current (A)")
    sizing.add_argument("--feedback-current",
                        help="shot-noise current of the feedback element (A), 0 for a "
                             "noiseless one; without it the feedback is a resistor of 20 "
                             "peaking times over Cf")
    sizing.add_argument("--points", type=int, default=sweep.GRID_POINTS,
                        help="grid points on each axis")
    sizing.add_argument("--rho-range", nargs=2, help="grid of rho, the kit's by default")
    sizing.add_argument("--width-range", nargs=2, default=["1u", "5000u"],
                        help="grid of the total width (m)")
    sizing.add_argument("--fit", help="kits/KIT/fit.json by default")
    sizing.add_argument("--write", nargs="?", const="", help="write design/KIT/sizing.json, "
                                                               "or the file given")
    sizing.add_argument("--map", nargs="?", const="", help="write build/KIT/enc_map.png, "
                                                             "or the file given")
    sizing.add_argument("--no-check", action="store_true",
                        help="skip the ngspice operating point at the drawn size")
    predicting = commands.add_parser("predict", help="the channel's ENC at tt by Kisaro's "
                                     "model of the input device, against ngspice .noise")
    predicting.add_argument("--kit", required=True)
    predicting.add_argument("--netlist", required=True, help="netlist of the channel")
    predicting.add_argument("--top", default="csa_shaper", help="subcircuit of the channel")
    predicting.add_argument("--template", help="deck with a title line and the fixture, "
                                               "benches/KIT/predict.spice by default")
    predicting.add_argument("--header", help="file with the models, temperature and vdd; "
                                             "the kit's typical corner by default")
    predicting.add_argument("--dir", help="run folder, build/KIT/predict by default")
    predicting.add_argument("--param", action="append", default=[], metavar="NAME=NUMBER",
                            help="value for a .param line of the template, such as the load")
    predicting.add_argument("--weighting", choices=predict.WEIGHTINGS, default="crrc",
                            help="shaper weighting of the predicted ENC: an ideal CR-RC of "
                                 "the channel's peaking time, or the channel's own transfer")
    return top


def front_end(arguments):
    tpeak = units.positive(arguments.tpeak, "s", "--tpeak")
    cdet = units.positive(arguments.cdet, "F", "--cdet")
    cf = units.positive(arguments.cf, "F", "--cf")
    cpar = units.parse(arguments.cpar, "F", "--cpar")
    if cpar < 0:
        raise ValueError(f"--cpar must not be negative, not {arguments.cpar}")
    if arguments.feedback_current is None:
        feedback_current, resistance = 0.0, FEEDBACK_RATIO * tpeak / cf
    else:
        feedback_current = units.parse(arguments.feedback_current, "A", "--feedback-current")
        if feedback_current < 0:
            raise ValueError(f"--feedback-current must not be negative, not "
                             f"{arguments.feedback_current}")
        resistance = float("inf")
    front = noise.FrontEnd(cdet=cdet, cf=cf, cpar=cpar,
                           leakage=units.parse(arguments.leakage, "A", "--leakage"),
                           feedback_resistance=resistance, feedback_current=feedback_current,
                           temperature=ROOM_K)
    return front, tpeak


def run_fit(arguments):
    kit = kits.load(arguments.kit)
    law = None
    if arguments.lengths and len(arguments.lengths) < 3:
        law = fit.load(kit.fit_file)["product_law"]
    data = fit.fit(kit, lengths=arguments.lengths, jobs=arguments.jobs, law=law)
    output = Path(arguments.output or kit.fit_file)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(data, indent=1) + "\n")
    for entry in data["lengths"]:
        residuals = entry["residuals"]
        print(f"L {entry['length'] * 1e6:6.3g} um: vth {entry['vth']:.3f} V, "
              f"L Esat {entry['length'] * entry['esat']:.3g} V, n {entry['n']:.3f}, "
              f"gamma {entry['gamma']:.3g}, delta {entry['delta']:.3g}, c {entry['c']:.3g}, "
              f"gm error {residuals['gm']['max_pct']:.1f} %, "
              f"Cgs error {residuals['cgs']['max_pct']:.1f} %")
    print(f"kisaro fit: wrote {output}")


def run_size(arguments):
    kit = kits.load(arguments.kit)
    power = units.positive(arguments.power, "W", "--power")
    front, tpeak = front_end(arguments)
    if arguments.points < 5:
        raise ValueError(f"--points must be at least 5, not {arguments.points}")
    data = fit.load(arguments.fit or kit.fit_file)
    if data.get("kit") != kit.name:
        raise fit.FitError(f"{arguments.fit or kit.fit_file} is a fit of {data.get('kit')!r}, "
                           f"not {kit.name!r}")
    rho_range = None
    if arguments.rho_range:
        rho_range = tuple(units.positive(x, "", "--rho-range") for x in arguments.rho_range)
    width_range = tuple(units.positive(x, "m", "--width-range") for x in arguments.width_range)
    report, result = size.size(data, kit, power, front, tpeak, points=arguments.points,
                               rho_range=rho_range, width_range=width_range,
                               run_check=not arguments.no_check)
    optimum, drawn = report["optimum"], report["drawn"]
    print("dropped points: " + ", ".join(f"{k} {v}" for k, v in report["dropped"].items()))
    print(f"optimum: rho {optimum['rho']:.4g}, W {optimum['width_um']:.1f} um, "
          f"L {optimum['length_um']:.3f} um, Vgs {optimum['vgs']:.3f} V, "
          f"gm {optimum['gm_us']:.0f} uS, Cgs {optimum['cgs_ff']:.0f} fF")
    print(f"bound: {', '.join(report['bound'])}")
    low = report["lowest_frequency"]
    print(f"at {low['frequency_hz']:g} Hz: parallel noise {low['parallel_a2_hz']:.3g} A^2/Hz, "
          f"1/f term {low['flicker_a2_hz']:.3g} A^2/Hz, least bound {optimum['enc_least_e']:.1f} e-")
    print(f"enc_mfb = {optimum['enc_mfb_e']:.1f} e-, enc_crrc = {optimum['enc_crrc_e']:.1f} e-, "
          f"efficiency {optimum['efficiency']:.3f}")
    print(f"drawn: {drawn['instances']} x {drawn['fingers_per_instance']} fingers of "
          f"{drawn['finger_width_um']:g} um, L {drawn['length_um']:g} um")
    if "check" in report:
        check = report["check"]
        print(f"ngspice at the drawn size: gm {check['gm_us']:.0f} uS (model "
              f"{check['gm_error_pct']:+.1f} %), Cgs {check['cgs_ff']:.0f} fF (model "
              f"{check['cgs_error_pct']:+.1f} %)")
    if arguments.write is not None:
        path = Path(arguments.write or ROOT / "design" / kit.name / "sizing.json")
        size.write(report, path)
        print(f"kisaro size: wrote {path}")
    if arguments.map is not None:
        path = Path(arguments.map or ROOT / "build" / kit.name / "enc_map.png")
        size.enc_map(result, report, path)
        print(f"kisaro size: wrote {path}")


def run_predict(arguments):
    figures = predict.run(arguments.kit, arguments.netlist, template=arguments.template,
                          header=arguments.header, folder=arguments.dir, top=arguments.top,
                          params=arguments.param, weighting=arguments.weighting)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def joined(argv):
    """Join an option to a negative value such as --leakage -1n, which argparse takes for an
    option of its own."""
    words = list(sys.argv[1:] if argv is None else argv)
    result = []
    for word in words:
        if (result and result[-1].startswith("--") and "=" not in result[-1]
                and units.VALUE.fullmatch(word) and word.startswith("-")):
            result[-1] += "=" + word
        else:
            result.append(word)
    return result


def main(argv=None):
    arguments = parser().parse_args(joined(argv))
    try:
        if arguments.command == "fit":
            run_fit(arguments)
        elif arguments.command == "predict":
            run_predict(arguments)
        else:
            run_size(arguments)
    except (ValueError, kits.KitError, fit.FitError, sweep.SweepError, size.SizeError,
            spice.SpiceError, spice.MeasureError, predict.PredictError) as error:
        print(f"kisaro {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
