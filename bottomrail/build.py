import argparse
import json
import os
import sys

from bottomrail import lef
from bottomrail.cell import Probes, draw, load_generator, resolve, write_gds
from bottomrail.devices import ParameterError


def parse_value(text):
    try:
        return int(text)
    except ValueError:
        return float(text)


def write_probes(path, cell_name, top_name, parameters, probes):
    record = {
        "written_by": "bottomrail.build",
        "generator": f"cells/{cell_name}/{cell_name}.py",
        "cell": top_name,
        "parameters": parameters,
        "probes": list(probes),
    }
    directory = os.path.dirname(os.path.abspath(path))
    os.makedirs(directory, exist_ok=True)
    temporary = path + ".part"
    with open(temporary, "w") as stream:
        json.dump(record, stream, indent=1)
        stream.write("\n")
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bottomrail.build",
                                     description="GDS and LEF of one row cell from its generator")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef")
    parser.add_argument("--em", metavar="PATH", help="JSON of the cell's EM probes, for bottomrail.em")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a generator parameter other than its default")
    args = parser.parse_args(argv)

    try:
        generator = load_generator(args.cell)
        values = {}
        for item in args.set:
            name, _, text = item.partition("=")
            try:
                values[name] = parse_value(text)
            except ValueError:
                raise ParameterError(f"parameter {name} = {text!r} is not a number")
        probes = Probes()
        layout, cell = draw(generator, values, probes=probes)
        write_gds(layout, cell, args.gds)
        if args.lef:
            lef.write_cell_lef(args.gds, cell.name, generator.PORTS, args.lef)
        if args.em:
            write_probes(args.em, args.cell, cell.name, resolve(generator, values), probes)
    except (ParameterError, lef.LefError, FileNotFoundError) as error:
        print(f"{args.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
