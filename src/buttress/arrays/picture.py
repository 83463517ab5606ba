from pathlib import Path

from ..kit import kit_root

MARGIN = 0.03  # of the layout's larger side, on every edge


class PictureError(RuntimeError):
    pass


def render(gds, png, width=1200):
    """Render a GDS's top cell to a PNG through KLayout, with the kit's layer colours."""
    import klayout.lay as lay

    gds, png = Path(gds), Path(png)
    colours = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not colours.is_file():
        raise PictureError(f"{colours} does not exist")
    if not gds.is_file():
        raise PictureError(f"{gds} does not exist")

    # LOAD AND CHECK
    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    tops = view.cellview(index).layout().top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells; a picture needs exactly one")
    box = tops[0].dbbox()
    if box.empty():
        raise PictureError(f"{gds}: top cell {tops[0].name} is empty")

    # VIEW
    # The kit's colours are made for a dark background, and Metal2 (#ccccd9) is lost on white.
    view.load_layer_props(str(colours), index, False)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()
    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    view.zoom_box(frame)

    # PICTURE
    height = max(1, round(width * frame.height() / frame.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, frame, False)
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"KLayout wrote no picture to {png}")
    return png, width, height
