"""Line plots for the datasheet and the records, drawn with matplotlib."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
DASHES = {"tt": "-", "ss": "--", "ff": ":"}


class Series:
    """One curve: points, its label, and how it is drawn.

    marker applies to every point unless markers gives one a point."""

    def __init__(self, label, x, y, colour=None, line="-", marker="o", markers=None, axis="left", step=False):
        if len(x) != len(y):
            raise ValueError(f"{label}: {len(x)} x values against {len(y)} y values")
        self.label, self.x, self.y = label, list(x), list(y)
        self.colour, self.line, self.marker, self.axis, self.step = colour, line, marker, axis, step
        self.markers = list(markers) if markers is not None else None


def corner_style(corner):
    """Colour and dash of a corner name such as tt_27C_1v80."""
    short = corner[:2]
    return COLOURS.get(short), DASHES.get(short, "-")


def line_plot(path, series, xlabel, ylabel, footer=(), title=None, right_label=None, size=(7, 4.5)):
    """Draw series on one set of axes (and a right-hand axis for series with axis='right') to a PNG.

    footer lines, such as the generator and the run that made the data, go under the axes."""
    if not series:
        raise ValueError("nothing to plot")
    figure, axes = plt.subplots(figsize=size, dpi=100)
    right = axes.twinx() if any(s.axis == "right" for s in series) else None
    for item in series:
        target = right if item.axis == "right" else axes
        draw = target.step if item.step else target.plot
        kwargs = {"where": "post"} if item.step else {}
        marker = item.marker if item.markers is None else None
        line, = draw(item.x, item.y, linestyle=item.line, color=item.colour, label=item.label,
                     marker=marker, markersize=4, **kwargs)
        colour = line.get_color()
        if item.markers is not None:
            for x, y, marker in zip(item.x, item.y, item.markers):
                target.plot(x, y, linestyle="none", marker=marker, color=colour, markersize=5,
                            fillstyle="full" if marker == "o" else "none")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if right is not None:
        right.set_ylabel(right_label or "")
    if title:
        axes.set_title(title, fontsize=8)
    axes.grid(True, alpha=0.3)
    handles, labels = axes.get_legend_handles_labels()
    if right is not None:
        more_handles, more_labels = right.get_legend_handles_labels()
        handles, labels = handles + more_handles, labels + more_labels
    axes.legend(handles, labels, fontsize=7, loc="best")
    footer = list(footer)
    if footer:
        figure.text(0.01, 0.005, "\n".join(footer), fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.012 * (len(footer) + 1), 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
