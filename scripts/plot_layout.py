"""Draw the routed controller logic from bench flow's own GDS into a small PNG.

    $PYTHON_EXE scripts/plot_layout.py RUN COMMIT OUT.png

RUN is bench flow's run folder (the flow's WORK_HOME, e.g. build/signoff/tadlo.sim.flow/spec/flow/tt
of `signoff sim signoff/tadlo.toml flow`), COMMIT the commit the run was made on. The layout is
RUN/results/asap7/tadlo_logic/base/6_final.gds (the flow's final stream, cells merged), drawn by
klayout's own renderer, every level of the hierarchy shown, with only the layers that show the
routing: M1 to M6 drawing (19/0, 20/0, 30/0, 40/0, 50/0, 60/0, the numbers of the kit's KLayout
layer properties, $FLOW_HOME/platforms/asap7/KLayout/asap7.lyp) and the die's boundary (235/0);
the caption (the design, the run folder, the
commit) is written under the die as text shapes on a layer of its own, so the PNG names its run.
Needs the klayout module ($PYTHON_EXE has it). A missing run, file or argument is an error.
"""

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

DESIGN_PATH = ("asap7", "tadlo_logic", "base")   # flow/config.mk's DESIGN_NAME
WIDTH_PX = 700
CAPTION_LAYER = (255, 0)
# (layer, datatype, name, colour, dither pattern index): drawn bottom first.
LAYERS = [(19, 0, "M1", 0xc0c0c0, 1), (20, 0, "M2", 0x3060ff, 5), (30, 0, "M3", 0xe03030, 9),
          (40, 0, "M4", 0x20a040, 5), (50, 0, "M5", 0xc08000, 9), (60, 0, "M6", 0x9040c0, 5),
          (235, 0, "die", 0x000000, 1)]


def fail(msg):
    print(f"plot_layout: {msg}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 3:
        fail("usage: plot_layout.py RUN COMMIT OUT.png")
    run, commit, out = pathlib.Path(argv[0]), argv[1], pathlib.Path(argv[2])
    root = pathlib.Path(__file__).resolve().parents[1]
    gds = run.joinpath("results", *DESIGN_PATH, "6_final.gds")
    if not gds.is_file():
        fail(f"no {gds}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    lyp = pathlib.Path(flow_home, "platforms", "asap7", "KLayout", "asap7.lyp")
    if not lyp.is_file():
        fail(f"no layer properties {lyp}")
    lyp_text = lyp.read_text()
    for ln, dt, name, _, _ in LAYERS[:-1]:
        if f"<source>{ln}/{dt}@1</source>" not in lyp_text:
            fail(f"{lyp} has no layer {ln}/{dt} ({name})")
    try:
        short = subprocess.run(["git", "rev-parse", "--short", "--verify", f"{commit}^{{commit}}"],
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except subprocess.CalledProcessError:
        fail(f"{commit} is not a commit of this repository")
    try:
        rel = run.resolve().relative_to(root)
    except ValueError:
        fail(f"{run} lies outside the repository")

    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        fail(f"{gds}: the top cell is empty")
    caption = [f"{top.name}, routed (bench flow, layout)", f"run {rel}", f"commit {short}",
               f"die {box.width():.2f} x {box.height():.2f} um; " +
               " ".join(n for _, _, n, _, _ in LAYERS[1:-1])]
    li = layout.layer(*CAPTION_LAYER)
    gen = db.TextGenerator.default_generator()
    h = box.width() / 28.0
    for i, line in enumerate(caption):
        region = gen.text(line, layout.dbu, h)
        y = box.bottom - (i + 1.6) * 1.5 * h
        top.shapes(li).insert(region.moved(int(round(box.left / layout.dbu)),
                                           int(round(y / layout.dbu))))
    tmp = out.with_suffix(".tmp.gds")
    layout.write(str(tmp))
    try:
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(tmp), False)
        view.clear_layers()
        for ln, dt, _, colour, dither in LAYERS + [(*CAPTION_LAYER, "caption", 0x000000, 0)]:
            node = lay.LayerPropertiesNode()
            node.source = f"{ln}/{dt}@1"
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = dither
            if ln == 235:
                node.dither_pattern = 1           # hollow: the boundary's frame alone
            view.insert_layer(view.end_layers(), node)
        view.max_hier()
        view.zoom_fit()
        full = top.dbbox() + box
        aspect = full.height() / full.width()
        view.save_image(str(out), WIDTH_PX, int(WIDTH_PX * aspect))
    finally:
        tmp.unlink(missing_ok=True)
    print(f"plot_layout: wrote {out} from {gds.resolve().relative_to(root)}")


if __name__ == "__main__":
    main(sys.argv[1:])
