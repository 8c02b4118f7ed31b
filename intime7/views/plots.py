from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from intime7.measure.search import PointResult

FIGURE_SIZE = (14, 14)
DPI = 60
WINDOW = 4.0
DELAY_SPAN = 3.0
# one style for each start: captured marker, failed marker, line style of its limits
STYLES = {"settled": ("o", "x", "-"), "active": ("s", "+", "--"), "reset": ("D", "1", ":")}


def _clamped(value, low, high):
    return min(max(value, low), high)


def _panel(axes, starts):
    # the panel shows the limits closely, and probes outside it are drawn on its edge as triangles
    results = list(starts.values())
    limits = [value for result in results for value in (result.capture, result.pushout) if value is not None]
    left, right = min(limits) - WINDOW, max(limits) + WINDOW
    references = [result.reference_delay for result in results if result.reference_delay is not None]
    if references:
        bottom = (1 - results[0].p) * min(references)
        top = (1 + DELAY_SPAN * results[0].p) * max(references)
    else:
        bottom, top = 0.0, 1.0
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)

    for start, result in starts.items():
        hit, miss, line = STYLES[start]
        for captured, marker, colour in ((True, hit, "tab:blue"), (False, miss, "tab:red")):
            for probe in (item.probe for item in result.probes if item.probe.captured == captured):
                level = probe.delay if probe.delay is not None else bottom
                x, y = _clamped(probe.offset, left, right), _clamped(level, bottom, top)
                shape = marker if (x, y) == (probe.offset, level) else ("<" if probe.offset < left else ">" if probe.offset > right else "^")
                axes.plot([x], [y], shape, color=colour, markersize=3, clip_on=False, fillstyle="none" if start != "settled" else "full")

        if result.reference_delay is not None:
            axes.axhline(result.reference_delay, color="grey", linestyle=line, linewidth=0.8)
            axes.axhline((1 + result.p) * result.reference_delay, color="tab:orange", linestyle=line, linewidth=0.8)
        axes.axvline(result.capture, color="tab:green", linestyle=line, linewidth=0.8)
        if result.pushout is not None:
            axes.axvline(result.pushout, color="tab:purple", linestyle=line, linewidth=0.8)
    axes.tick_params(labelsize=6)


def plot_table(path, title, index_1, index_2, results, axis="offset"):
    # a one-axis table (index_2 None) keeps its points at (i, 0) and is drawn as one row of panels
    columns = [None] if index_2 is None else index_2
    for i in range(len(index_1)):
        for j in range(len(columns)):
            if (i, j) not in results:
                raise ValueError(f"{title} has no result for point ({i}, {j})")
            starts = results[(i, j)]
            if not isinstance(starts, dict) or not starts or set(starts) - set(STYLES) or \
                    not all(isinstance(result, PointResult) for result in starts.values()):
                raise TypeError(f"{title} point ({i}, {j}) holds {starts!r:.80}, not a PointResult for each of "
                                f"{', '.join(STYLES)}")
    extra = set(results) - {(i, j) for i in range(len(index_1)) for j in range(len(columns))}
    if extra:
        raise ValueError(f"{title} has results outside its {len(index_1)} by {len(columns)} table: {sorted(extra)}")

    figure = Figure(figsize=FIGURE_SIZE if index_2 is not None else (FIGURE_SIZE[0], FIGURE_SIZE[1] / 3))
    FigureCanvasAgg(figure)
    if index_2 is None:
        grid = figure.subplots(1, len(index_1), squeeze=False)
        for i, first in enumerate(index_1):
            _panel(grid[0][i], results[(i, 0)])
            grid[0][i].set_title(f"{first:g} ps", fontsize=7)
    else:
        grid = figure.subplots(len(index_1), len(index_2), squeeze=False)
        for i, first in enumerate(index_1):
            for j, second in enumerate(index_2):
                axes = grid[i][j]
                _panel(axes, results[(i, j)])
                axes.set_title(f"{first:g} / {second:g}", fontsize=7)

    # legend
    handles = [
        Line2D([], [], marker="o", color="tab:blue", linestyle="", label="captured, settled"),
        Line2D([], [], marker="x", color="tab:red", linestyle="", label="not captured, settled"),
        Line2D([], [], marker="s", color="tab:blue", fillstyle="none", linestyle="", label="captured, active"),
        Line2D([], [], marker="+", color="tab:red", linestyle="", label="not captured, active"),
        Line2D([], [], marker="D", color="tab:blue", fillstyle="none", linestyle="", label="captured, reset sequence"),
        Line2D([], [], marker="1", color="tab:red", linestyle="", label="not captured, reset sequence"),
        Line2D([], [], color="grey", label="reference delay"),
        Line2D([], [], color="tab:orange", label="pushout bound"),
        Line2D([], [], color="tab:green", label="capture"),
        Line2D([], [], color="tab:purple", label="pushout"),
        Line2D([], [], color="black", linestyle="--", label="active start"),
        Line2D([], [], color="black", linestyle=":", label="reset-sequence start"),
        Line2D([], [], marker=">", color="grey", linestyle="", label="probe beyond the panel"),
    ]
    figure.legend(handles=handles, loc="lower center", ncol=5, fontsize=9)
    figure.suptitle(f"{title}  ({axis} ps against delay ps)", fontsize=11)
    if index_2 is None:
        figure.subplots_adjust(left=0.04, right=0.98, bottom=0.2, top=0.82, wspace=0.3)
    else:
        figure.subplots_adjust(left=0.04, right=0.98, bottom=0.06, top=0.94, wspace=0.25, hspace=0.35)
    figure.savefig(path, dpi=DPI)
