"""Runs the kit's own KLayout deck on a layout and prints its items by case.

    $PYTHON_EXE tests/cases/ihp_rules/kit_deck.py LAYOUT.gds RUN_FOLDER TABLE...

Prints the rules of the report on one line, then 'CASE RULE COUNT' for every rule with items, where
CASE is the cell placed in the top cell that holds the items (the top cell itself when it has none).
Exits 1 when the deck wrote no report.
"""
import glob
import os
import shutil
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "layout", "checks"))
import sg13g2  # noqa: E402

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def places(path):
    """Each cell placed in the top cell with its box in um, or none for a layout that can't be read."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception:
        return "", []
    top = layout.top_cells()[0]
    return top.name, [(layout.cell(instance.cell_index).name, instance.dbbox()) for instance in top.each_inst()]


def item_box(item):
    box = db.DBox()
    for value in item.each_value():
        for kind in ("polygon", "edge_pair", "box", "edge", "path"):
            if getattr(value, "is_" + kind)():
                box += getattr(value, kind)().bbox()
    return box


def main(arguments):
    if len(arguments) < 3:
        sys.exit(__doc__.strip())
    path, folder, tables = arguments[0], arguments[1], arguments[2:]
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)

    # One worker and one thread, and the rule values of the same file that our scripts read
    command = [sys.executable, os.path.join(os.environ["PDK_ROOT"], DECK), f"--path={path}", f"--run_dir={folder}",
               "--mp=1", "--density_thr=1", f"--drc_json={sg13g2.default_rules()}"]
    command += [f"--table={table}" for table in tables]
    run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    reports = glob.glob(os.path.join(folder, "*.lyrdb"))
    if len(reports) != 1:
        tail = [line for line in run.stdout.splitlines() if line.strip()][-3:]
        print(f"the kit's deck wrote no report on {path} (exit {run.returncode}):")
        print("\n".join(tail))
        return 1

    report = rdb.ReportDatabase()
    report.load(reports[0])
    print("rules: " + " ".join(sorted(category.name() for category in report.each_category())))
    top, placed = places(path)
    counts = {}
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        cell = report.cell_by_id(item.cell_id()).name()
        if cell == top:
            center = item_box(item).center()
            cell = next((name for name, box in placed if box.contains(center)), top)
        counts[(cell, rule)] = counts.get((cell, rule), 0) + 1
    for (cell, rule), count in sorted(counts.items()):
        print(f"{cell} {rule} {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
