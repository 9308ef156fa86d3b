"""Print the figures of one parameter file: python3 -m model PARAMS.json"""

import sys

from .performance import figures
from .parameters import ModelError, read


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model PARAMS.json", file=sys.stderr)
        return 2
    try:
        values = figures(read(arguments[0]))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
