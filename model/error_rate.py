#!/usr/bin/env python3
"""Read error against bitline swing"""
import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import offset as model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SWINGS_MV = [10 + 0.5 * step for step in range(141)]
FLOOR = 1e-9
TABLE_SWINGS_MV = (20, 30, 40, 60)
REQUIRED = ("sigma_mv", "noise_mv", "mean_mv")


class SweepError(Exception):
    pass


def progress(message):
    print(f"error rate: {message}", flush=True)


def read_parameters(folder, corner):
    """sigma, noise and mean (mV) that the model bench wrote for one corner."""
    path = Path(folder) / corner / "parameters.json"
    try:
        parameters = json.loads(path.read_text())
    except OSError as error:
        raise SweepError(f"{corner}: no parameters ({error})") from error
    except json.JSONDecodeError as error:
        raise SweepError(f"{corner}: {path} is not JSON ({error})") from error
    if parameters.get("corner") != corner:
        raise SweepError(f"{corner}: {path} was written at corner {parameters.get('corner')!r}")
    values = {}
    for name in REQUIRED:
        value = parameters.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SweepError(f"{corner}: {name} in {path} is {value!r}, not a number")
        values[name] = float(value)
    if values["sigma_mv"] <= 0 or values["noise_mv"] < 0:
        raise SweepError(f"{corner}: sigma {values['sigma_mv']} mV or noise {values['noise_mv']} mV is impossible")
    return values


def curve(values):
    """Worse polarity's error probability at each swing of SWINGS_MV."""
    return [model.worst_read_error(swing, values["sigma_mv"], values["noise_mv"], values["mean_mv"])
            for swing in SWINGS_MV]


def table(corners):
    heads = ["Corner", "Offset sigma (mV)", "Noise (mV)", "Mean offset (mV)"]
    heads += [f"P at {swing} mV" for swing in TABLE_SWINGS_MV] + ["Swing for 1e-9 (mV)"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for corner, values in corners.items():
        sigma, noise, mean = values["sigma_mv"], values["noise_mv"], values["mean_mv"]
        cells = [corner, f"{sigma:.2f}", f"{noise:.2f}", f"{mean:+.2f}"]
        cells += [f"{model.worst_read_error(swing, sigma, noise, mean):.1e}" for swing in TABLE_SWINGS_MV]
        cells.append(f"{model.swing_for_error(FLOOR, sigma, noise, mean):.1f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # end each curve below the axis instead of running along its floor
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    styles = ("-", "--", "-.", ":", (0, (5, 1, 1, 1)))
    for (corner, values), style in zip(corners.items(), styles * len(corners)):
        probabilities = [p if p >= FLOOR / 100 else math.nan for p in curve(values)]
        axes.semilogy(SWINGS_MV, probabilities, linestyle=style,
                      label=f"{corner} ({math.hypot(values['sigma_mv'], values['noise_mv']):.2f} mV)")
    axes.axhline(FLOOR, color="black", linewidth=0.8, linestyle="--")
    for swing in (40, 60):
        axes.axvline(swing, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(FLOOR / 10, 1)
    axes.set_xlim(SWINGS_MV[0], SWINGS_MV[-1])
    axes.set_xlabel("bitline swing at SAE (mV)")
    axes.set_ylabel("read error probability, worse polarity")
    axes.set_title("Residual-offset model: offset and noise sigma in quadrature")
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=8, title="corner (total sigma)", title_fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Title": "Read error against bitline swing",
                                    "Description": "written by model/error_rate.py (make error-rate)"})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the model bench's runs, one folder per corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--plot", type=Path, help="PNG to write")
    arguments = parser.parse_args(argv)
    corners, failures = {}, []
    for corner in arguments.corners.split(","):
        try:
            corners[corner] = read_parameters(arguments.folder, corner)
            progress(f"{corner}: sigma {corners[corner]['sigma_mv']:.3f} mV, noise {corners[corner]['noise_mv']:.3f} mV")
        except SweepError as error:
            failures.append(str(error))
            progress(f"{error}")
    if failures:
        print(f"error: {len(failures)} corners gave no parameters, so no plot is written", file=sys.stderr)
        return 1
    print(table(corners))
    if arguments.plot:
        plot(corners, arguments.plot)
        progress(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
