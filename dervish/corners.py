"""The corner names of a signoff configuration, in its order, for the mk files."""

import argparse
import sys

from dervish import records


def names(config):
    """Corner names of the configuration and of what it includes, included files first."""
    _, corners = records.load_config(config)
    if not corners:
        raise records.RecordError(f"{config} names no corners")
    return list(corners)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.corners",
                                     description="Print the corner names of a configuration.")
    parser.add_argument("config", help="signoff configuration, from the project's root")
    parser.add_argument("--separator", default=",",
                        help="between names (default: a comma, as signoff sim --corner takes them)")
    args = parser.parse_args(argv)

    try:
        print(args.separator.join(names(args.config)))
    except records.RecordError as error:
        print(f"dervish.corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
