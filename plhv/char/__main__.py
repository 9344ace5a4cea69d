"""python -m plhv.char: characterise the library's cells and write Liberty per corner."""

import argparse
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plhv.lef import LefError, outline, read_layout

from .cells import CELLS
from .characterise import characterise
from .corners import corners
from .liberty import library
from . import sim
from .sim import CharError


def scope_cells(path):
    data = tomllib.loads(Path(path).read_text())
    return list(data["library"]["cells"])


def area(gds):
    layout, cell = read_layout(gds)
    width, height = outline(layout, cell, cell.name)
    return width * height


def job(name, corner, folder):
    # The fast corner times hold, so its arcs also carry their fastest side state.
    spec = CELLS[name]
    netlist = Path("build/extracted") / f"{name}.spice"
    return characterise(spec, corner, netlist, Path(folder) / corner.name / name, extremes=corner.process == "ff")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plhv.char")
    parser.add_argument("--corner", action="append", required=True, help="corner name; may be repeated")
    parser.add_argument("--cells", default="signoff/plhv.all.toml", help="scope file naming the library's cells")
    parser.add_argument("--central", default="signoff/plhv.central.toml", help="scope file naming the central cells")
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--central-out", type=Path, default=Path("build/lib/central"))
    parser.add_argument("--runs", type=Path, default=Path("build/char"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    known = corners()
    unknown = [name for name in args.corner if name not in known]
    if unknown:
        print(f"char: unknown corner {' '.join(unknown)}", file=sys.stderr)
        return 2
    names = scope_cells(args.cells)
    central = scope_cells(args.central)
    missing = [name for name in names if name not in CELLS]
    if missing:
        print(f"char: no characterisation entry for {' '.join(missing)}", file=sys.stderr)
        return 2

    started = time.monotonic()
    work = [(name, known[corner]) for corner in args.corner for name in names]
    sim.limit(args.jobs)
    with ThreadPoolExecutor(max_workers=len(work)) as pool:
        futures = {item: pool.submit(job, item[0], item[1], args.runs) for item in work}
        results = {}
        failed = []
        for (name, corner), future in futures.items():
            try:
                results[(name, corner.name)] = future.result()
            except (CharError, OSError) as error:
                failed.append(f"{name} at {corner.name}: {error}")
    if failed:
        for line in failed:
            print(f"char: {line}", file=sys.stderr)
        return 1

    try:
        areas = {name: area(Path("build/gds") / f"{name}.gds") for name in names}
    except LefError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    total = 0
    for corner in args.corner:
        command = f"python -m plhv.char --corner {corner}"
        for scope, folder in ((names, args.out), (central, args.central_out)):
            entries = [(CELLS[name], results[(name, corner)], areas[name]) for name in scope if name in names]
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"plhv_{corner}.lib").write_text(library(f"plhv_{corner}", known[corner], command, entries))
        count = sum(results[(name, corner)].transients for name in names)
        total += count
        print(f"char: {corner}: {count} transients over {len(names)} cells")
    print(f"char: {total} transients in {time.monotonic() - started:.0f} s with {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
