import argparse
import math
import sys

from model import ModelError, cycle, plant as plant_file, table
from model.divider import Divider
from model.figures import figures, ilfd_corner_hz
from model.settling import lock_cycles, settled_value
from model.stepped import SteppedLoop


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ModelError(message)


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def parser():
    top = Parser(prog="python3 -m model", description="phase-domain model of the hokan-lo loop")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("figures", help="phase margin, bandwidth, spur and ILFD corner")
    command.add_argument("plant")
    command.add_argument("--divider-delay", type=finite, default=0.0, metavar="S")

    command = commands.add_parser("step", help="time-stepped response to a phase step")
    command.add_argument("plant")
    command.add_argument("--start-error", type=finite, required=True, metavar="S")
    command.add_argument("--cycles", type=int, required=True, metavar="N")
    command.add_argument("--vctrl", type=finite, metavar="V")
    command.add_argument("--band", type=int, metavar="B")
    command.add_argument("--code", type=int, metavar="C")
    command.add_argument("--divider-delay", type=finite, default=0.0, metavar="S")
    command.add_argument("--fref", type=finite, metavar="HZ")
    command.add_argument("--out", metavar="FILE")

    command = commands.add_parser("coldstart", help="cold start of the controller RTL in Icarus against the cycle plant")
    command.add_argument("plant")
    command.add_argument("--fref", type=finite, required=True, metavar="HZ")
    command.add_argument("--work", default="build/coldstart", metavar="DIR")
    command.add_argument("--vco-table", metavar="FILE")
    command.add_argument("--seed", type=int, default=1, metavar="N")

    command = commands.add_parser("table", help="pump-code table by band, fitted to plant files")
    command.add_argument("plants", nargs="+", metavar="PLANT")
    command.add_argument("--target", type=finite, required=True, metavar="A_HZ_PER_V")
    command.add_argument("--out", required=True, metavar="FILE")
    return top


def run_figures(plant, arguments):
    if arguments.divider_delay < 0.0:
        raise ModelError("--divider-delay must not be negative")
    lines = figures(plant, arguments.divider_delay)
    print(f"corner: {plant.corner}")
    for name, value in lines:
        print(f"{name} = {value}")


def run_step(plant, arguments):
    band = plant.operating_band if arguments.band is None else arguments.band
    if band not in plant.bands:
        raise ModelError(f"--band {band}: the plant has no tuning curve for it")
    vctrl = plant.operating_vctrl_v if arguments.vctrl is None else arguments.vctrl
    curve = plant.bands[band]
    if not curve.low <= vctrl <= curve.high:
        raise ModelError(f"--vctrl {vctrl:g}: outside the tuning curves ({curve.low:g} to {curve.high:g} V)")
    code = plant.icp_table[band] if arguments.code is None else arguments.code
    if code not in plant.pump.codes:
        raise ModelError(f"--code {code}: not among pump.codes")
    if arguments.cycles < 1:
        raise ModelError("--cycles must be at least 1")
    if arguments.divider_delay < 0.0:
        raise ModelError("--divider-delay must not be negative")
    if arguments.fref is not None and arguments.fref <= 0.0:
        raise ModelError("--fref must be positive")

    divider = Divider(plant.divide, arguments.divider_delay)
    loop = SteppedLoop(plant.loop_filter, curve, plant.pump, code, divider, ilfd_corner_hz(plant))
    errors = loop.run(arguments.start_error, arguments.cycles, vctrl, arguments.fref)
    settled = settled_value(errors)
    cycles = lock_cycles(errors)

    if arguments.out:
        try:
            with open(arguments.out, "w") as handle:
                handle.write("cycle,error_s\n")
                for cycle, error in enumerate(errors):
                    handle.write(f"{cycle},{error:.6e}\n")
        except OSError as error:
            raise ModelError(f"{arguments.out}: cannot be written ({error.strerror})") from None

    print(f"corner: {plant.corner}")
    if settled is not None:
        print(f"settled_ps = {settled * 1e12:.2f}")
    print(f"lock_cycles = {cycles}")


def run_table(arguments):
    plants = [plant_file.load(path) for path in arguments.plants]
    fitted = table.fit(plants, arguments.target)
    table.write(arguments.out, fitted, arguments.plants, arguments.target)
    for band, code in fitted.items():
        print(f"band_{band}_code = {code}")


def run_coldstart(arguments):
    from model import coldstart

    if not arguments.fref > 0.0:
        raise ModelError("--fref must be positive")
    setup = cycle.load_setup(arguments.plant, arguments.fref, vco_table=arguments.vco_table)
    result = coldstart.run(arguments.plant, arguments.fref, arguments.work, arguments.vco_table, arguments.seed)
    print(f"corner: {setup.corner}")
    print(f"fref_mhz = {arguments.fref / 1e6:.3f}")
    if result.get("band") is not None:
        print(f"band = {result['band']}")
        print(f"offset = {result['offset']}")
        print(f"vctrl_v = {result['vctrl_v']:.4f}")
    print(f"coldstart_us = {coldstart.lock_time_us(result):.3f}")


def joined(argv):
    """argparse reads a value such as -2.5e-10 as an option, so every option
    that takes a value is joined to it."""
    options = {"--start-error", "--cycles", "--vctrl", "--band", "--code", "--divider-delay", "--out", "--target",
               "--fref", "--work", "--vco-table", "--seed"}
    words = []
    index = 0
    while index < len(argv):
        if argv[index] in options and index + 1 < len(argv):
            words.append(f"{argv[index]}={argv[index + 1]}")
            index += 2
        else:
            words.append(argv[index])
            index += 1
    return words


def main(argv):
    try:
        arguments = parser().parse_args(joined(argv))
        if arguments.command == "table":
            run_table(arguments)
            return 0
        if arguments.command == "coldstart":
            run_coldstart(arguments)
            return 0
        plant = plant_file.load(arguments.plant)
        if arguments.command == "figures":
            run_figures(plant, arguments)
        else:
            run_step(plant, arguments)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0
