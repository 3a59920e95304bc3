"""Offset histogram of a mismatch run"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class HistogramError(Exception):
    pass


def progress(message):
    print(f"offset histogram: {message}", flush=True)


def sample_offset(log):
    """The offset_mv that one sample's run printed; none, two or an unparsed one is an error."""
    found = re.findall(r"^offset_mv = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise HistogramError(f"expected one offset_mv line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise HistogramError(f"unparsed offset_mv {found[0]!r}") from error
    if not math.isfinite(value):
        raise HistogramError(f"offset_mv of {value}")
    return value


def offsets(run, corner):
    """Every sample's offset at one corner of a signoff run folder, in sample order."""
    folders = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise HistogramError(f"no offset samples at {corner} in {run}")
    values = []
    for folder in folders:
        log = folder / "run.log"
        if not log.exists():
            raise HistogramError(f"no {log}")
        try:
            values.append(sample_offset(log.read_text()))
        except HistogramError as error:
            raise HistogramError(f"{log}: {error}") from error
    return values


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise HistogramError("a sigma needs two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def plot(values, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    mean = sum(values) / len(values)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(values, bins=12, edgecolor="black")
    axes.set_xlabel("residual offset at the bitline (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{corner}, {len(values)} samples: mean {mean:.2f} mV, sigma {sigma(values):.2f} mV")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    progress(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "bamvel")
    parser.add_argument("--corner", default="fs_hot")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "offset_histogram.png")
    options = parser.parse_args(argv)
    values = offsets(options.run, options.corner)
    progress(f"{len(values)} samples at {options.corner}, sigma {sigma(values):.3f} mV")
    plot(values, options.corner, options.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except HistogramError as error:
        sys.exit(f"error: {error}")
