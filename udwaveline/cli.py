# ----------------------------------------------------------------------------
# cli.py  udwaveline command line
# ----------------------------------------------------------------------------
import argparse
import sys

from udwaveline.kit.paths import KitError

SAMPLE_CELLS = ["buf_8", "nor3_1"]
ALL_CELLS    = ["buf_8", "clkbuf_4", "a21oi_2", "mux2i_1", "nor3_1", "ebufn_2", "inv_1", "nand2_1"]


def _cells(text):
    if text in ("sample", "all"):
        return SAMPLE_CELLS if text == "sample" else ALL_CELLS
    return [name for name in text.split(",") if name]


def _extract(args):
    from udwaveline.extract import magic
    magic.extract_cells(_cells(args.cells), parasitics=args.parasitics, jobs=args.jobs)


def _characterize(args):
    from udwaveline.characterize import flow
    flow.characterize(_cells(args.cells), args.corner, parasitics=args.parasitics, jobs=args.jobs)


def _liberty(args):
    from udwaveline.characterize import flow
    flow.write_liberty(_cells(args.cells), args.corner, parasitics=args.parasitics)


def _playback(args):
    from udwaveline.characterize import playback
    return playback.main(args)


def _timing(args):
    from udwaveline.report import timing
    return timing.main(args)


def _pending(args):
    from udwaveline import pending
    return pending.main(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="udwaveline")
    commands = parser.add_subparsers(dest="command", required=True)

    # extract
    command = commands.add_parser("extract", help="Magic extraction and netgen match of kit cells")
    command.add_argument("--cells", default="all")
    command.add_argument("--parasitics", choices=["rc", "c"], default="rc")
    command.add_argument("--jobs", type=int, default=0)
    command.set_defaults(run=_extract)

    # characterize
    command = commands.add_parser("characterize", help="ngspice characterisation of extracted cells")
    command.add_argument("--cells", default="sample")
    command.add_argument("--corner", default="tt_027C_1v80")
    command.add_argument("--parasitics", choices=["rc", "c"], default="rc")
    command.add_argument("--jobs", type=int, default=0)
    command.set_defaults(run=_characterize)

    # liberty
    command = commands.add_parser("liberty", help="write the corner's Liberty file")
    command.add_argument("--cells", default="sample")
    command.add_argument("--corner", default="tt_027C_1v80")
    command.add_argument("--parasitics", choices=["rc", "c"], default="rc")
    command.set_defaults(run=_liberty)

    # playback
    command = commands.add_parser("playback", help="ECSM playback against the extracted cell")
    command.add_argument("--liberty", required=True)
    command.add_argument("--cells", default="sample")
    command.add_argument("--corner", default=None)
    command.add_argument("--header", default=None, help="SPICE header with models and temperature")
    command.add_argument("--netlist", default=None, help="SPICE netlist holding the cells")
    command.add_argument("--points", type=int, default=8)
    command.add_argument("--seed", type=int, default=20261219)
    command.set_defaults(run=_playback)

    # timing
    command = commands.add_parser("timing", help="model load and per-point cost of the arc decks")
    command.add_argument("--cell", default="buf_8")
    command.add_argument("--corner", default="tt_027C_1v80")
    command.set_defaults(run=_timing)

    # pending
    command = commands.add_parser("pending", help="print and check signoff/pending")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--left-out", default="build/left_out.json")
    command.set_defaults(run=_pending)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except (KitError, RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"udwaveline {args.command}: error: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
