"""Command-line entry of the project's command benches."""

import argparse
import sys


def bench_main(description, bench, argv=None):
    """Parse `bench` as the only command and run it; the return value is the exit status."""
    parser = argparse.ArgumentParser(description=description.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    options = parser.parse_args(argv)
    return bench(options)


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
