# Layout picture for the guide

import argparse
import os
import sys
from pathlib import Path

# Shown layers from the bottom up, as name, layer, colour and stipple
LAYERS = [
    ("nwell", (64, 20), 0xA09030, 1),
    ("hvi", (75, 20), 0x707070, 1),
    ("diff", (65, 20), 0xB8E0B0, 0),
    ("tap", (65, 44), 0x60A060, 0),
    ("poly", (66, 20), 0xD03030, 5),
    ("li1", (67, 20), 0x9040B0, 3),
    ("met1", (68, 20), 0x2060D0, 9),
    ("met2", (69, 20), 0xE07B00, 7),
    ("met3", (70, 20), 0x008B8B, 11),
    ("met4", (71, 20), 0x8B5A2B, 15),
    ("met1 label", (68, 5), 0x000000, 1),
    ("met2 label", (69, 5), 0x000000, 1),
    ("met3 label", (70, 5), 0x000000, 1),
    ("met4 label", (71, 5), 0x000000, 1),
    ("notes", (255, 0), 0xA00000, 1),
]

# Label layer of each metal
STRAPS = [((68, 20), (68, 5)), ((69, 20), (69, 5)), ((70, 20), (70, 5)), ((71, 20), (71, 5))]

VIEW_CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "text-visible": "true",
    "text-color": "#000000",
    "text-lazy-rendering": "false",
}

# Label height on the picture
LABEL_PIXELS = 16


def fail(message):
    print(f"render: {message}", file=sys.stderr)
    sys.exit(1)


def turn_labels(db, layout):
    """Turn each label on a tall strap to run along it."""
    for metal, label in STRAPS:
        metal_index = layout.find_layer(*metal)
        label_index = layout.find_layer(*label)
        if metal_index is None or label_index is None:
            continue
        for cell in layout.each_cell():
            texts = list(cell.shapes(label_index).each(db.Shapes.STexts))
            if not texts:
                continue
            straps = db.Region(cell.begin_shapes_rec(metal_index))
            straps.merged_semantics = False
            for text in texts:
                point = text.text_trans.disp
                box = straps.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()
                if box.height() > box.width():
                    text.text_trans = db.Trans(db.Trans.R90, point)


def main():
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS file to a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels (default 1200)")
    parser.add_argument("--notes", type=Path, help="names to print on the picture, one 'x y name' in microns a line")
    args = parser.parse_args()

    # Check the arguments
    if not 100 <= args.width <= 8000:
        fail(f"--width {args.width} is outside 100 to 8000 pixels")
    if args.png.suffix.lower() != ".png":
        fail(f"{args.png} does not end in .png")
    if not args.gds.is_file():
        fail(f"{args.gds} does not exist")

    # Import klayout
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        fail(f"cannot import klayout in {sys.executable} ({error})")

    # Read the layout before opening a view, so a bad file fails quietly
    layout = db.Layout()
    try:
        layout.read(str(args.gds))
    except RuntimeError as error:
        fail(f"cannot read {args.gds} ({str(error).splitlines()[0]})")

    # Pick the top cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{args.gds} holds no top cell")
    named = [cell for cell in tops if cell.name == args.gds.stem]
    if len(tops) > 1 and not named:
        fail(f"{args.gds} holds {len(tops)} top cells and none is named {args.gds.stem}")
    top = named[0] if named else tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {top.name} in {args.gds} is empty")
    height = max(1, round(args.width * box.height() / box.width()))

    # Read the notes
    notes = []
    if args.notes is not None:
        try:
            lines = args.notes.read_text().splitlines()
        except OSError as error:
            fail(f"cannot read {args.notes} ({error.strerror})")
        for number, line in enumerate(lines, 1):
            fields = line.split(maxsplit=2)
            try:
                notes.append((float(fields[0]), float(fields[1]), fields[2]))
            except (IndexError, ValueError):
                fail(f"{args.notes} line {number} is not 'x y name': {line!r}")

    # Put the notes on a layer of their own, a little larger than the labels
    note_layer = layout.layer(255, 0)
    for x, y, text in notes:
        note = db.DText(text, db.DTrans(x, y))
        note.size = 1.25 * LABEL_PIXELS * box.width() / args.width
        note.halign = db.HAlign.HAlignCenter
        top.shapes(note_layer).insert(note)

    # Turn the labels of vertical straps, because straps 0.75 um apart would print their names over each other
    turn_labels(db, layout)

    # Open a headless view
    # The bitmap font cannot be turned, so the scalable font is used, sized in microns for a fixed height in pixels.
    view = lay.LayoutView()
    for name, value in VIEW_CONFIG.items():
        view.set_config(name, value)
    view.set_config("text-font", "1")
    view.set_config("default-text-size", f"{LABEL_PIXELS * box.width() / args.width:.4f}")
    index = view.show_layout(layout, False)

    # Show the listed layers only
    view.clear_layers()
    for name, (number, datatype), colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.name = name
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)

    # Fit the top cell at every level
    view.select_cell(top.cell_index(), index)
    view.resize(args.width, height)
    view.max_hier()
    view.zoom_fit()

    # Save under a temporary name, so a failed save leaves no picture
    partial = args.png.with_name(f".{args.png.stem}.partial.png")
    try:
        args.png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image(str(partial), args.width, height)
        os.replace(partial, args.png)
    except (RuntimeError, OSError) as error:
        partial.unlink(missing_ok=True)
        fail(f"cannot write {args.png} ({error})")

    print(
        f"render: wrote {args.png}, {args.width} x {height} px, "
        f"cell {top.name} {box.width():.2f} x {box.height():.2f} um"
    )


if __name__ == "__main__":
    main()
