"""Sequencer bench figure."""

import re
import sys

FIGURE = re.compile(r"^([a-z_]+) = (\S*)$")


class FigureError(Exception):
    pass


def last_figure(text, name):
    """Return the count on the last figure line of a bench log, which must name it."""
    figures = [FIGURE.match(line.strip()) for line in text.splitlines()]
    figures = [match for match in figures if match]
    if not figures:
        raise FigureError(f"no figure line, expected {name}")
    key, value = figures[-1].groups()
    if key != name:
        raise FigureError(f"the last figure is {key}, expected {name}")
    if not value.isdigit():
        raise FigureError(f"{name} is not a count: {value}")
    return int(value)


def main(name, path):
    try:
        with open(path) as handle:
            count = last_figure(handle.read(), name)
    except (OSError, FigureError) as error:
        print(f"error: {error}")
        return 1
    print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: bench_figure.py NAME LOG")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
