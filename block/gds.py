"""Writes a placed and routed block's GDS from its DEF and the cells' own GDS, with KLayout.

Wires, vias and pins come from the DEF through the technology LEF and the kit's KLayout layer map.
Every cell that the DEF places is taken whole from CELLS_GDS/CELL.gds, as Magic wrote it, or from one
GDS library that holds them all (the kit's), and a cell that it lacks stops the run with no output.
Run it with a Python that has the klayout module:

    $PYTHON_EXE block/gds.py --def build/block/inc8.def --lef TECH.tlef --lef lef/merta_hd.lef \
        --map $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map --cells-gds build/gds --out build/block/inc8.gds
"""

import argparse
import os
import re
import sys
from pathlib import Path


class GdsError(Exception):
    pass


def placed_masters(text, path):
    """{master} of the DEF's COMPONENTS, and the design's name."""
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    body = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not design or not body or not re.search(r"^\s*END\s+DESIGN", text, re.M):
        raise GdsError(f"{path} is not a whole DEF (no DESIGN, COMPONENTS or END DESIGN)")
    entries = [entry.split() for entry in body[2].split(";") if entry.strip()]
    if len(entries) != int(body[1]) or any(len(entry) < 3 or entry[0] != "-" for entry in entries):
        raise GdsError(f"{path}: COMPONENTS announces {body[1]} entries and holds {len(entries)} readable ones")
    return design[1], {entry[2] for entry in entries}


def read_block(db, def_path, lef_paths, map_path):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(map_path)
    config.paths_relative_to_cwd = True
    config.lef_files = [str(path.resolve()) for path in lef_paths]
    config.dbu = 0.001
    # LEF geometry in place of FOREIGN, so that a macro missing from the LEF shows as an empty cell
    config.macro_resolution_mode = 1
    config.read_all_layers = False
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_blockages = False
    config.produce_obstructions = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def write_block(def_path, lef_paths, map_path, cells_gds, out):
    import klayout.db as db

    for path, what in [(def_path, "DEF"), (map_path, "layer map"), (cells_gds, "GDS of the cells")] + [
            (path, "LEF") for path in lef_paths]:
        if not path.exists():
            raise GdsError(f"no {what} {path}")
    design, masters = placed_masters(def_path.read_text(errors="replace"), def_path)
    if cells_gds.is_dir():
        missing = sorted(name for name in masters if not (cells_gds / f"{name}.gds").is_file())
        if missing:
            raise GdsError(f"no GDS in {cells_gds} for {', '.join(missing)}")
        sources = {name: cells_gds / f"{name}.gds" for name in masters}
    else:
        sources = {name: cells_gds for name in masters}

    layout = read_block(db, def_path, lef_paths, map_path)
    top = layout.cell(design)
    if top is None:
        raise GdsError(f"KLayout read no cell {design} from {def_path}")

    # the LEF abstracts are emptied and filled again from Magic's GDS
    for name in masters:
        cell = layout.cell(name)
        if cell is None or cell.is_empty():
            raise GdsError(f"no LEF macro {name} in {', '.join(map(str, lef_paths))}")
        cell.clear()
    for path in sorted(set(sources.values())):
        cell_layout = db.Layout()
        cell_layout.read(str(path))
        missing = sorted(name for name, source in sources.items() if source == path and cell_layout.cell(name) is None)
        if missing:
            raise GdsError(f"{path} holds no cell {', '.join(missing)}")
        if cell_layout.dbu != layout.dbu:
            raise GdsError(f"{path} has a database unit of {cell_layout.dbu} um, the block {layout.dbu} um")
        layout.read(str(path))
    empty = sorted(name for name in masters if layout.cell(name).is_empty())
    if empty:
        raise GdsError(f"the GDS of {', '.join(empty)} holds no shape")

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    layout.write(str(partial), options)
    os.replace(partial, out)
    return design, len(masters)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_path", required=True, type=Path)
    parser.add_argument("--lef", action="append", required=True, type=Path, help="technology LEF first")
    parser.add_argument("--map", dest="map_path", required=True, type=Path, help="the kit's KLayout LEF/DEF layer map")
    parser.add_argument("--cells-gds", required=True, type=Path, help="folder of CELL.gds, or one GDS library")
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args(argv)
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        print(f"block/gds.py: {sys.executable} has no klayout module; run it with $PYTHON_EXE", file=sys.stderr)
        return 1
    try:
        design, count = write_block(options.def_path, options.lef, options.map_path, options.cells_gds, options.out)
    except GdsError as error:
        print(f"block/gds.py: {error}", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"block/gds.py: KLayout stopped: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}: {design} with {count} cells from {options.cells_gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
