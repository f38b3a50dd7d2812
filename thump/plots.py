"""The project's small PNG plots: a figure on the Agg backend, and its saving with a size bound."""

from pathlib import Path


class PlotError(RuntimeError):
    pass


def new_figure(size, dpi, rows=1, columns=1, **options):
    """(figure, axes) on the Agg backend, so that no display is needed; options go to subplots."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, columns, figsize=size, dpi=dpi, **options)


def save_figure(figure, path, limit_bytes=None):
    """Lay out, write and close the figure; a file above limit_bytes is an error."""
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    if limit_bytes is not None:
        check_size(path, limit_bytes)


def check_size(path, limit_bytes):
    size = Path(path).stat().st_size
    if size > limit_bytes:
        raise PlotError(f"{path}: {size} bytes, more than {limit_bytes}")
