# =============================================================================
# plots.py : error and model-difference histograms as PNG
# =============================================================================
from __future__ import annotations

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class PlotError(RuntimeError):
    pass


def histogram(values: list[float], path: Path, title: str, xlabel: str,
              limit: float | None = None, bins: int = 30) -> None:
    """One histogram, with an optional limit drawn as a vertical line."""
    values = [float(v) for v in values]
    if not values:
        raise PlotError(f"{title}: no values to plot")
    bad = [v for v in values if not math.isfinite(v)]
    if bad:
        raise PlotError(f"{title}: {len(bad)} values are not finite")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(values, bins=bins, color="#4477aa", edgecolor="white")
    if limit is not None:
        axes.axvline(limit, color="#cc3311", linestyle="--", label=f"limit {limit:g}")
        axes.legend()
    axes.set_title(f"{title} ({len(values)} values)")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("count")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
