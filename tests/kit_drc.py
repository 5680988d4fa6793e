import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from kelbit.checks import KIT_LAYERS
from kelbit.layout.rules import LAYERS

KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def write(path, shapes, name="top"):
    """A GDS of one cell with (layer, (x1, y1, x2, y2)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*(LAYERS | KIT_LAYERS)[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def kit_markers(gds, tables, folder):
    """{rule: [marker boxes in um]} from the kit's main deck on one thread; tables None runs all of it and the
    extra rules that signoff also runs, but not the density rules."""
    arguments = [sys.executable, str(KIT_DRC), f"--path={gds}", f"--run_dir={folder}", "--density_thr=1", "--mp=1"]
    chosen = ["--no_density"] if tables is None else [f"--table={table}" for table in tables]
    result = subprocess.run(arguments + chosen, capture_output=True, text=True)
    reports = list(folder.glob("*.lyrdb"))
    assert result.returncode in (0, 1) and len(reports) == 1, result.stdout[-3000:] + result.stderr[-3000:]
    report = rdb.ReportDatabase()
    report.load(str(reports[0]))
    markers = {}
    for item in report.each_item():
        name = report.category_by_id(item.category_id()).name()
        for value in item.each_value():
            shape = value.box() if value.is_box() else value.polygon() if value.is_polygon() else value.edge_pair()
            markers.setdefault(name, []).append(shape if value.is_box() else shape.bbox())
    return markers
