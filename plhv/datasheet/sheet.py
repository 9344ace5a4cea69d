"""The figures of one datasheet: both sides at both corners, with the cells' size and pins."""

import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plhv.char import cells as cell_files
from plhv.char.corners import corners as plhv_corners

from . import bench, flop, kit, layout
from .kit import DatasheetError
from .sides import kit_side, plhv_side

ROOT = Path(__file__).resolve().parents[2]
PAGE_CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")

# The pages themselves are left out when the commit is marked as changed, so a second run names it plainly
PAGES = "doc/datasheets"


def description(name, root=ROOT):
    """The cell's one-line summary from the first comment of its CDL, as 'NAME: text'."""
    path = Path(root) / "cells" / f"{name}.cdl"
    if not path.is_file():
        raise DatasheetError(f"{path}: no schematic")
    first = path.read_text().splitlines()[:1]
    match = re.fullmatch(rf"\*\s*{re.escape(name)}:\s*(.+)", first[0].strip()) if first else None
    if not match:
        raise DatasheetError(f"{path}: the first line must read '* {name}: what the cell is'")
    text = match.group(1).strip()
    return text[0].upper() + text[1:]


def measure(runner, spec, side, points, folder):
    if spec.physical:
        return None
    if spec.flop:
        found = flop.figures(runner, spec, side, points, folder)
    else:
        found = bench.combinational(runner, spec, side, points, folder)
    arcs = [{"pin": pin, "output": output, "edge": edge, "point": point, **figure}
            for (pin, output, edge, point), figure in found["arcs"].items()]
    found["arcs"] = sorted(arcs, key=lambda arc: (arc["point"], arc["pin"], arc["output"], arc["edge"]))
    return found


def pins(spec, cells):
    kit_pin = {pin: kit_name for _, pinmap in cells for pin, kit_name in pinmap.items()}
    rows = []
    for pin in spec.inputs:
        partner = spec.partner(pin)
        kind = "input, complement of " + partner if partner and pin.endswith("_N") else "input"
        rows.append({"pin": pin, "direction": kind, "function": "", "kit": kit_pin.get(pin, "")})
    for output, function in spec.outputs.items():
        rows.append({"pin": output, "direction": "output", "function": function_text(spec, function),
                     "kit": kit_pin.get(output, "")})
    return rows


def function_text(spec, function):
    if not spec.flop:
        return function
    flop = spec.flop
    captured = f"{flop.data} at the rising {flop.clock} edge"
    if function == "IQ":
        return f"{captured}, 0 while {flop.clear} is low"
    return f"inverse of {captured}, 1 while {flop.clear} is low"


def collect(names, runner, extracted, lef_folder, points=bench.POINTS, root=ROOT, corner_names=PAGE_CORNERS):
    """Every figure of every named cell; the kit map and the netlists are checked before any run."""
    specs = cell_files.load(names, root)
    known = plhv_corners()
    missing = [name for name in corner_names if name not in known]
    if missing:
        raise DatasheetError(f"no corner {missing[0]} in the limits file")
    sheets, jobs = {}, []
    for name in names:
        spec, cells = specs[name], kit.kit_cells(name)
        sheet = {"cell": name, "description": description(name, root), "kit": [cell for cell, _ in cells],
                 "points": [{"name": point.name, "slew": point.slew, "load": point.load} for point in points],
                 "pins": pins(spec, cells), "size": {"plhv": layout.plhv_facts(name, lef_folder, extracted)},
                 "flop": bool(spec.flop), "physical": spec.physical, "corners": {}}
        if cells:
            sheet["size"]["kit"] = layout.kit_facts(cells)
        for corner_name in corner_names:
            corner = known[corner_name]
            sides = [plhv_side(spec, corner, extracted), kit_side(spec, corner, cells)]
            sheet["corners"][corner_name] = {"kit_corner": kit.CORNERS[corner_name].name}
            for side in sides:
                if side is None:
                    continue
                side.check()
                jobs.append((name, corner_name, side, spec))
        sheets[name] = sheet

    # A kit cell that stands beside several of ours with the same pins and functions is measured once
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures, shared = [], {}
        for name, corner_name, side, spec in jobs:
            key = (side.label, side.instances, corner_name, tuple(spec.drivers()),
                   tuple((output, spec.outputs[output]) for output in side.outputs), bool(spec.flop))
            if side.label != "kit" or key not in shared:
                shared[key] = pool.submit(measure, runner, spec, side, points, f"{name}/{corner_name}/{side.label}")
            futures.append((name, corner_name, side.label, shared[key]))
        for name, corner_name, label, future in futures:
            sheets[name]["corners"][corner_name][label] = future.result()
    return sheets


def commit(root=ROOT):
    """The short hash of HEAD, marked when tracked files other than the pages differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", f":!{PAGES}"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def library(root=ROOT):
    """The library's cells, from the scope file that sign-off reads."""
    path = Path(root) / "signoff" / "plhv.all.toml"
    if not path.is_file():
        raise DatasheetError(f"{path}: no scope file")
    found = tomllib.loads(path.read_text()).get("library", {}).get("cells")
    if not found:
        raise DatasheetError(f"{path}: no [library] cells")
    return list(found)

