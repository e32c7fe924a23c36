# Liberty files from the characterisation results

import argparse
import json
import sys
from pathlib import Path

from . import liberty

REQUIRED = ("cell", "corner", "netlist", "simulator", "area_um2", "inputs", "outputs", "functions", "index_1",
            "index_2", "thresholds", "pins", "arcs", "hidden", "leakage", "cell_leakage_power")


class ResultsError(Exception):
    pass


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"results missing: {path} (run the characteriser first)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from error
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise ResultsError(f"{path}: no {', '.join(missing)}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.characterise.write")
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    arguments = parser.parse_args(argv)
    paths = sorted(Path(arguments.results).glob("*/*.json"))
    if not paths:
        print(f"write: no results under {arguments.results}", file=sys.stderr)
        return 1
    try:
        for path in paths:
            data = read_results(path)
            target = Path(arguments.out) / data["corner"]["name"] / f"{data['cell']}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(liberty.write(data))
            print(f"write: {target}")
    except ResultsError as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
