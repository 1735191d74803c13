"""gm/ID tables at tt on a small grid, enough for the general design's loop at 27 and 125 C."""

from kongmbias import gmid
from kongmbias.kits import load_kit

GRID = gmid.Grid(temperatures=(27.0, 125.0), sizes={
    "nfet": {"widths": (1.0,), "lengths": (0.5, 1.0)},
    "xhigh_po": {"widths": (5.0,), "lengths": (4.0, 8.0)},
})


def build(tmp_path_factory):
    kit = load_kit("sky130")
    folder = tmp_path_factory.mktemp("gmid")
    gmid.build_all(kit, folder, devices=("nfet", "xhigh_po"), corners=("tt",), jobs=2, log=lambda line: None,
                   grid=GRID)
    return gmid.Tables(folder, kit, grid=GRID)
