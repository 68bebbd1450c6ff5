# ----------------------------------------------------------------------
# cli.py  arcsize command line
# ----------------------------------------------------------------------

import argparse
import sys

from arcsize.netlist import render


def command_netlist(arguments):
    for path in render.write_all(arguments.outdir, arguments.sizes):
        print(f"wrote {path}")


def command_size(arguments):
    from arcsize.sizing import stage
    print(f"wrote {stage.write(arguments.spec, arguments.outdir, arguments.jobs)}")


def command_layout(arguments):
    from arcsize.layout import build
    for path in build.build_all(arguments.outdir, arguments.sizes, arguments.cells):
        print(f"wrote {path}")


def command_config(arguments):
    from arcsize.views import signoff
    for path in signoff.write(arguments.sizes, arguments.outdir):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arcsize")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the stage into build/NAME/design.json")
    size.add_argument("spec")
    size.add_argument("--outdir", default="build")
    size.add_argument("--jobs", type=int, default=2, help="table corners built at once")
    size.set_defaults(run=command_size)

    netlist = commands.add_parser("netlist", help="render the cell schematics")
    netlist.add_argument("--sizes", required=True, help="design.json of the converter")
    netlist.add_argument("--outdir", required=True)
    netlist.set_defaults(run=command_netlist)

    layout = commands.add_parser("layout", help="draw the cell layouts")
    layout.add_argument("--sizes", required=True, help="design.json of the converter")
    layout.add_argument("--outdir", required=True)
    layout.add_argument("cells", nargs="*", default=list(render.DRAWN))
    layout.set_defaults(run=command_layout)

    config = commands.add_parser("config", help="render the sign-off configuration of a converter")
    config.add_argument("--sizes", required=True, help="design.json of the converter")
    config.add_argument("--outdir", required=True)
    config.set_defaults(run=command_config)

    arguments = parser.parse_args(argv)
    from arcsize.layout.centroid import PatternError
    from arcsize.layout.draw import DrawError
    from arcsize.layout.kit import KitError
    from arcsize.sizing import sizing_errors
    from arcsize.views.signoff import ConfigError
    try:
        arguments.run(arguments)
    except (render.RenderError, PatternError, DrawError, KitError, ConfigError) + sizing_errors() as error:
        print(f"arcsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
