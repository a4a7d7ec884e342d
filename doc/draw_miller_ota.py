# The op-amp's layout for doc/miller_ota.rst, in the kit's KLayout colours with each
# primitive's instance outlined and named. doc/write_datasheet.py calls draw(); on its own,
# from the project's root: .venv/bin/python doc/draw_miller_ota.py
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

GDS = Path("build") / "gds" / "miller_ota.gds"
OUT = Path("doc") / "miller_ota_layout.png"
TOP = "miller_ota"
INSTANCE_NAME = 61              # GDS property that Magic writes the instance name into
PIXELS_PER_UM = 12
MARGIN = 3.0                    # um of white around the cell
NARROW = 6.0                    # um; a narrower instance is named below its outline


class DrawingError(RuntimeError):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawingError("PDK_ROOT is not set, so the kit's KLayout colours cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise DrawingError(f"no {path}")
    return path


def instances(gds, top=TOP):
    """The top cell's box and (instance, cell, box) of every instance in it, by name."""
    if not Path(gds).is_file():
        raise DrawingError(f"no {gds}: build the op-amp first")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise DrawingError(f"{gds} has no cell {top}")
    found = []
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        if not name:
            raise DrawingError(f"{gds}: an instance of {instance.cell.name} in {top} carries no name")
        found.append((str(name), instance.cell.name, instance.dbbox()))
    if not found:
        raise DrawingError(f"{gds}: {top} places no primitive")
    return cell.dbbox(), sorted(found)


def render(gds, top, area, path):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.active_cellview().layout()
    view.select_cell(layout.cell(top).cell_index(), 0)
    view.load_layer_props(str(layer_properties()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    width = int(round(area.width() * PIXELS_PER_UM))
    height = int(round(area.height() * PIXELS_PER_UM))
    view.save_image_with_options(str(path), width, height, 0, 2, 0, area, False)


def draw(gds=GDS, out=OUT, top=TOP, footer=None):
    """Writes the picture and returns the top cell's box and its instances."""
    box, placed = instances(gds, top)
    area = box.enlarged(MARGIN, MARGIN)

    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "layout.png"
        render(gds, top, area, raw)
        image = plt.imread(raw)

    extent = (area.left, area.right, area.bottom, area.top)
    figure, axes = plt.subplots(figsize=(14, 14 * area.height() / area.width() + 0.9))
    axes.imshow(image, extent=extent, interpolation="antialiased")
    for name, cell, outline in placed:
        axes.add_patch(Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                 fill=False, edgecolor="black", linewidth=1.6, linestyle="--"))
        label = f"{name}\n{cell}"
        style = dict(fontsize=8, family="monospace",
                     bbox=dict(boxstyle="round,pad=0.2", facecolor="white", edgecolor="none", alpha=0.85))
        if outline.width() < NARROW:
            axes.text(outline.center().x, outline.bottom - 0.3, label, ha="center", va="top", **style)
        else:
            axes.text(outline.left + 0.4, outline.top - 0.4, label, ha="left", va="top", **style)
    axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(),
                             fill=False, edgecolor="grey", linewidth=0.8))
    axes.set_xlim(extent[0], extent[1])
    axes.set_ylim(extent[2], extent[3])
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top}, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.1f} um2",
                   fontsize=10)
    if footer:
        figure.text(0.01, 0.01, footer, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04 if footer else 0, 1, 1))
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return box, placed


def main():
    try:
        box, placed = draw()
    except (DrawingError, OSError) as error:
        print(f"draw_miller_ota: {error}", file=sys.stderr)
        return 1
    print(f"{OUT}: {TOP}, {box.width():.2f} x {box.height():.2f} um, " + ", ".join(name for name, _, _ in placed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
