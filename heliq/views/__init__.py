"""Writers of the committed, human-read views (markdown tables, plots) from generated data."""


def pyplot():
    """matplotlib's pyplot on the file-only Agg backend (no display in CI)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save_png(fig, path):
    """Write a figure as a PNG with no software stamp (the same data give the same bytes) and close it."""
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": None})
    pyplot().close(fig)
    return path
