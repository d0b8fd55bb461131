"""Draw a block's GDS to a small PNG for the docs, with the kit's layer colours.

Generator of docs/plots/layout_NAME.png (make layout-plots). The layout is rendered by the klayout
module (LayoutView, every level of the hierarchy, the kit's sky130A.lyp), then titled with the block's
name, its size in um and the run that made the GDS.

    layout_png.py build/layout/NAME.gds docs/plots/layout_NAME.png "command, commit, date" [HOW]

HOW: how the layout was made, in the title (default "drawn"; the routed logic: "routed by the stock flow").
"""
import os
import sys
import tempfile


def render(gds, png, run, how="drawn", pixels=520):
    import klayout.db as kdb
    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.image as mpimg

    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: no {gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"layout_png: no layer properties at {lyp} (PDK_ROOT)")
    layout = kdb.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"layout_png: {gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    with tempfile.TemporaryDirectory() as tmp:
        raw = os.path.join(tmp, "raw.png")
        view.save_image(raw, pixels, pixels)
        image = mpimg.imread(raw)
    fig, ax = plt.subplots(figsize=(5.2, 5.6), dpi=100)
    ax.imshow(image)
    ax.set_axis_off()
    ax.set_title(f"{tops[0].name}: {box.width():.1f} x {box.height():.1f} um ({how})\n{run}", fontsize=8)
    fig.tight_layout()
    with tempfile.TemporaryDirectory() as tmp:
        full = os.path.join(tmp, "full.png")
        fig.savefig(full)
        plt.close(fig)
        # a palette of 64 colours keeps the committed file small (the hatched layers compress badly)
        from PIL import Image
        Image.open(full).convert("RGB").quantize(colors=64).save(png, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    render(*sys.argv[1:])
