import argparse
import importlib
import os
import re
import sys

from lase.errors import LaseError, UsageError
from lase.kits import get_kit
from lase.signals import Terminated, exit_status, handle_termination
from lase.tools import job_limit

COMMANDS = {
    "extract": ("lase.extract", "extract cells from the kit's layout with Magic"),
    "lvs": ("lase.lvs", "compare every extracted netlist with the kit's SPICE netlist by netgen"),
    "leak": ("lase.leakage", "simulate every leakage state and write Liberty fragments"),
    "fit": ("lase.devices", "fit the subthreshold slope and DIBL of single devices at the cells' width and length"),
    "scale": ("lase.scale", "write a derived corner by interpolation between simulated grid points, checked at points off the grid"),
    "merge": ("lase.liberty", "join one corner's fragments into a library"),
    "parse": ("lase.libertyfiles", "summarise Liberty files, and prove their round trip on request"),
    "write": ("lase.libertyfiles", "write a parsed Liberty file back"),
    "subset": ("lase.libertyfiles", "keep the header and the named cells of a Liberty file"),
    "predict": ("lase.stack", "predict the current of stacks of two off devices by the domino paper's eq. 21, against the store"),
    "kitgap": ("lase.kitgap", "set the shipped tables against the loaded models per device class, from the store and the fits"),
    "map": ("lase.mapping", "map a design chosen from each written library's functions by Yosys, and read it in OpenSTA"),
    "verify": ("lase.verify", "simulate every state of the written libraries again from their when strings"),
    "minstate": ("lase.minstate", "print the lowest- and highest-leakage states of each cell and corner in the store, with the all-inputs-high and all-inputs-low states"),
}
NUMBER_OPTIONS = ("--temp", "--vdd")
NEGATIVE = re.compile(r"-[0-9.]")
WHOLE_NUMBER = re.compile(r"[0-9]+")


def positive_count(text: str) -> int:
    if not WHOLE_NUMBER.fullmatch(text) or int(text) == 0:
        raise UsageError(f"--jobs takes a positive whole number, not {text!r}")
    return int(text)


class Parser(argparse.ArgumentParser):
    """argparse, with its errors raised as UsageError for main to report in one line."""

    def error(self, message):
        raise UsageError(message)


def build_parser(command: str | None = None, first_pass: bool = False) -> argparse.ArgumentParser:
    """The command line; only the named command's module is imported, so one command's imports never slow another."""
    parser = Parser(
        prog="lase", description="State-dependent leakage of standard cells.", add_help=not first_pass
    )
    parser.add_argument("--kit", default="sky130_fd_sc_hd", help="cell library (default: %(default)s)")
    parser.add_argument("--build", default="build", help="build folder (default: %(default)s)")
    # The first pass reads --jobs as text, so that a bad count is refused in the second with the command's name.
    parser.add_argument(
        "--jobs", type=str if first_pass else positive_count, metavar="N",
        help="most tools, such as ngspice runs, that a command runs at once (default: the machine's cores)",
    )
    commands = parser.add_subparsers(dest="command", required=not first_pass, metavar="COMMAND")
    for name, (module_name, summary) in COMMANDS.items():
        sub = commands.add_parser(name, help=summary, description=summary, add_help=not first_pass)
        if name == command:
            # A module serving several commands names its parts after each.
            module = importlib.import_module(module_name)
            add = getattr(module, f"add_{name}_arguments", None) or module.add_arguments
            add(sub)
            sub.set_defaults(run=getattr(module, f"run_{name}", None) or module.run)
        else:
            sub.add_argument("rest", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)
    return parser


def attach_negative_values(argv: list) -> list:
    """Write `--temp -40,25` as `--temp=-40,25`, because argparse takes a word that starts with a minus for an option."""
    joined = []
    words = iter(argv)
    for word in words:
        if word in NUMBER_OPTIONS:
            value = next(words, None)
            if value is not None and NEGATIVE.match(value):
                joined.append(f"{word}={value}")
                continue
            joined += [word] if value is None else [word, value]
            continue
        joined.append(word)
    return joined


def main(argv=None) -> int:
    # SIGTERM is taken first, so that from here on it stops lase as Ctrl-C does and never without a word.
    handle_termination()
    command = None
    try:
        argv = attach_negative_values(sys.argv[1:] if argv is None else list(argv))
        known, _ = build_parser(first_pass=True).parse_known_args(argv)
        command = known.command
        args = build_parser(command).parse_args(argv)
        # commands that never read the kit still refuse an unknown one
        get_kit(args.kit)
        with job_limit(args.jobs):
            return args.run(args) or 0
    except UsageError as error:
        return report(command, error, 2)
    except LaseError as error:
        return report(command, error, 1)
    except BrokenPipeError:
        # A reader such as head that stops early closes the pipe, which is the reader's choice and
        # not an error of lase, so the rest of the output goes to /dev/null and nothing is printed.
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 141
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        return report(command, f"{where}{error.strerror or error}", 1)
    except KeyboardInterrupt as error:
        return report(command, "terminated" if isinstance(error, Terminated) else "interrupted", exit_status(error))


def report(command: str | None, message, status: int) -> int:
    print(f"lase {command}: {message}" if command else f"lase: {message}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
