# -----------------------------------------------------------------------------
# gmidplot.py  Plots of the gm/ID tables per device
# -----------------------------------------------------------------------------

from microsizer import files
from microsizer.kit import gmid

DESCRIPTION = "written by microsizer gmid --plot from build/gmid tables"
DPI = 110
SIZE = (10.0, 4.2)
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange", "tab:brown",
           "tab:pink", "tab:grey")
STYLES = ("-", "--", ":", "-.")
BIAS_NAMES = {"nfet": ("VGS", "VDS"), "pfet": ("VSG", "VSD")}

# Weak inversion holds gm/ID nearly flat over many decades of current, so
# the axes stop at these floors to keep moderate and strong inversion legible
CURRENT_FLOOR = 1e-11
TRANSIT_FLOOR = 1e-4


def _branch(table, device, length, vds):
    rows = gmid.curve(table, device, length)
    block = rows[(rows["vds"] - vds).abs() < 1e-9].reset_index(drop=True)
    if block.empty:
        grid = sorted(set(rows["vds"]))
        raise gmid.GmidError(f"{table.path}: no {device} rows at VDS {vds:g} V, the table "
                             f"holds {grid[0]:g} to {grid[-1]:g} V")
    branch = gmid.falling_branch(block)
    if len(branch) < 2:
        raise gmid.GmidError(f"{table.path}: {device} L={length:g} um has no falling gm/ID "
                             f"branch at VDS {vds:g} V")
    return branch


def write(tables, folder, lengths=(0.15, 0.5, 1.0), vds=0.9):
    """One PNG per device of ID/W and fT against gm/ID, every corner and length."""
    tables = list(tables)
    if not tables:
        raise gmid.GmidError("no tables to plot")
    if not lengths:
        raise gmid.GmidError("no lengths to plot")
    if len(tables) > len(COLOURS) or len(lengths) > len(STYLES):
        raise gmid.GmidError(f"at most {len(COLOURS)} corners and {len(STYLES)} lengths "
                             f"fit one plot")
    widths = sorted({table.width for table in tables})
    if len(widths) > 1:
        raise gmid.GmidError(f"tables of widths {', '.join(f'{width:g}' for width in widths)} um "
                             f"cannot share a plot")

    # Every curve first, so a missing length or bias writes no file
    branches = {(device, index, length): _branch(table, device, length, vds)
                for device in gmid.DEVICES
                for index, table in enumerate(tables)
                for length in lengths}

    # Pyplot is left alone, so no global backend is chosen for the caller
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
        from matplotlib.lines import Line2D
    except ImportError:
        raise gmid.GmidError("plots need matplotlib (pip install matplotlib)") from None

    folder = files.folder(folder)
    paths = []
    for device, model in gmid.DEVICES.items():
        gate, drain = BIAS_NAMES[device]
        figure = Figure(figsize=SIZE)
        FigureCanvasAgg(figure)
        current, transit = figure.subplots(1, 2)

        # Curves
        for index, table in enumerate(tables):
            for style, length in zip(STYLES, lengths):
                rows = branches[(device, index, length)]
                line = dict(color=COLOURS[index], linestyle=style, linewidth=1.4)
                current.plot(rows["gm_id"], rows["id_w"], **line)
                transit.plot(rows["gm_id"], rows["ft"] / 1e9, **line)

        # Axes
        for axes in (current, transit):
            axes.set_yscale("log")
            axes.set_xlabel("gm/ID (1/V)")
            axes.grid(True, alpha=0.4)
        current.set_ylim(bottom=CURRENT_FLOOR)
        current.set_ylabel("ID/W (A/um)")
        transit.set_ylim(bottom=TRANSIT_FLOOR)
        transit.set_ylabel("fT (GHz)")

        # Legends, corners by colour and lengths by line style
        corners = [Line2D([], [], color=COLOURS[index], linewidth=1.4,
                          label=f"{table.corner} ({table.process}, {table.temp:g} C)")
                   for index, table in enumerate(tables)]
        sizes = [Line2D([], [], color="black", linestyle=style, linewidth=1.4,
                        label=f"L {length:g} um")
                 for style, length in zip(STYLES, lengths)]
        current.legend(handles=corners, loc="lower left", fontsize=8, title="corner",
                       title_fontsize=8)
        transit.legend(handles=sizes, loc="lower left", fontsize=8, title="length",
                       title_fontsize=8)

        figure.suptitle(f"{model}, {drain} {vds:g} V, W {widths[0]:g} um, "
                        f"{gate} swept on the falling gm/ID branch", fontsize=10)
        figure.tight_layout()
        path = folder / f"gmid_{device}.png"
        figure.savefig(path, dpi=DPI, metadata={"Description": DESCRIPTION},
                       pil_kwargs={"optimize": True})
        paths.append(path)
    return paths
