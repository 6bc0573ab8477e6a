# ------------------------------------------------------------------------------
#  __main__.py  Trim command line
# ------------------------------------------------------------------------------
import argparse
import sys

from .procedure import TrimFileError, fit_file


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="fit C_FB and pick the trim code")
    fit.add_argument("file")
    fit.add_argument("--trim-code", type=int, default=16, help="trim code during the samples")
    fit.add_argument("--vbus", type=float, default=1.65)
    fit.add_argument("--verify", help="samples taken at the chosen code (at one injector "
                     "code they take the offset of the first fit)")
    fit.add_argument("--verify-code", type=int, help="trim code of the verify samples")
    arguments = parser.parse_args(argv)

    try:
        code, c_measured = fit_file(arguments.file, arguments.trim_code, arguments.vbus,
                                    arguments.verify, arguments.verify_code)
    except TrimFileError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"cfb_pf = {c_measured * 1e12:.5f}")
    return 0


sys.exit(main())
