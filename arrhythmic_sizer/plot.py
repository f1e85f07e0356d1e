"""The in-band spectrum of a tone run as a picture, drawn as SVG and turned into PNG."""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench, loop, measure, spice

WIDTH, HEIGHT = 800, 480
MARGIN = {"left": 70, "right": 20, "top": 46, "bottom": 50}
FLOOR_DBFS = -120.0


class PlotError(RuntimeError):
    pass


def tone_spectrum(folder, vddd, tone_v, density):
    """Frequencies and amplitudes in dBFS of pwm's record, as read and with the noise
    source's draw taken out, and the source's expected power in dBFS."""
    time, values = spice.read_columns(Path(folder) / bench.TONE_RECORD, 5)
    start, points, _ = bench.tone_timing()
    edges = measure.crossings(time, values[:, 0], vddd / 2)
    samples = measure.filtered(edges, bench.TONE_SAMPLE_HZ, start, points, bench.TONE_ORDER)
    frequency, amplitude = measure.spectrum(samples, bench.TONE_SAMPLE_HZ, bench.TONE_ORDER)
    source = measure.Source(time, values[:, 4], density, tone_v)
    figures = measure.tone_figures(edges, bench.TONE_SAMPLE_HZ, start, points, bench.TONE_ORDER,
                                   loop.TONE_HZ, bench.TONE_BAND_HZ, source)
    transfer = 10 ** (figures["tone_dbfs"] / 20) / tone_v
    draw = measure.waveform_filtered(time, values[:, 4], bench.TONE_SAMPLE_HZ, start, points,
                                     bench.TONE_ORDER)
    bins = np.fft.rfft(samples - transfer * draw)
    cleaned = 2 * np.abs(bins) / points / np.sinc(frequency / bench.TONE_SAMPLE_HZ) ** bench.TONE_ORDER
    return frequency, decibels(amplitude), decibels(cleaned), figures


def decibels(amplitude):
    return 20 * np.log10(np.maximum(amplitude, 10 ** (FLOOR_DBFS / 20)))


def svg(frequency, read, cleaned, noise_dbfs, title):
    """Bars of the spectrum as read, dots with the draw taken out, and the band's edge."""
    left, top = MARGIN["left"], MARGIN["top"]
    width = WIDTH - left - MARGIN["right"]
    height = HEIGHT - top - MARGIN["bottom"]
    top_hz = frequency[-1]

    def x(hz):
        return left + width * hz / top_hz

    def y(dbfs):
        return top + height * (0 - dbfs) / (0 - FLOOR_DBFS)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{left}" y="18" font-family="DejaVu Sans" font-size="14">{title}</text>',
             f'<text x="{left}" y="34" font-family="DejaVu Sans" font-size="11">bars: the record '
             'as read; dots: the band with the source\'s draw taken out; dashed: the band\'s '
             'edge and the source\'s expected power</text>']
    for dbfs in range(0, int(FLOOR_DBFS) - 1, -20):
        parts.append(f'<line x1="{left}" y1="{y(dbfs):.1f}" x2="{left + width}" y2="{y(dbfs):.1f}" '
                     'stroke="#dddddd"/>')
        parts.append(f'<text x="{left - 8}" y="{y(dbfs) + 4:.1f}" font-family="DejaVu Sans" '
                     f'font-size="12" text-anchor="end">{dbfs}</text>')
    for mhz in np.arange(0, top_hz / 1e6 + 1e-9, 1.0):
        parts.append(f'<text x="{x(mhz * 1e6):.1f}" y="{top + height + 18}" font-family="DejaVu Sans" '
                     f'font-size="12" text-anchor="middle">{mhz:g}</text>')
    parts.append(f'<text x="{left + width / 2}" y="{HEIGHT - 10}" font-family="DejaVu Sans" '
                 'font-size="13" text-anchor="middle">frequency (MHz)</text>')
    parts.append(f'<text x="16" y="{top + height / 2}" font-family="DejaVu Sans" font-size="13" '
                 f'transform="rotate(-90 16 {top + height / 2})" text-anchor="middle">dBFS</text>')
    band = x(bench.TONE_BAND_HZ)
    parts.append(f'<line x1="{band:.1f}" y1="{top}" x2="{band:.1f}" y2="{top + height}" '
                 'stroke="#cc3333" stroke-dasharray="6,4"/>')
    parts.append(f'<line x1="{left}" y1="{y(noise_dbfs):.1f}" x2="{band:.1f}" '
                 f'y2="{y(noise_dbfs):.1f}" stroke="#3366cc" stroke-dasharray="3,3"/>')
    bar = max(2.0, 0.5 * width / frequency.size)
    for hz, level, clean in zip(frequency[1:], read[1:], cleaned[1:]):
        parts.append(f'<rect x="{x(hz) - bar / 2:.1f}" y="{y(level):.1f}" width="{bar:.1f}" '
                     f'height="{y(FLOOR_DBFS) - y(level):.1f}" fill="#555555"/>')
        if hz <= bench.TONE_BAND_HZ:
            parts.append(f'<circle cx="{x(hz):.1f}" cy="{y(clean):.1f}" r="4" fill="#cc3333"/>')
    parts.append(f'<rect x="{left}" y="{top}" width="{width}" height="{height}" fill="none" '
                 'stroke="black"/>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def write_png(text, out):
    """The SVG text as a PNG, through ImageMagick."""
    program = shutil.which("magick") or shutil.which("convert")
    if program is None:
        raise PlotError("ImageMagick (magick or convert) is not installed")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing = out.with_suffix(".svg")
    drawing.write_text(text)
    result = subprocess.run([program, str(drawing), str(out)], capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        raise PlotError(f"{program} could not write {out}: {result.stderr.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.plot")
    parser.add_argument("folder", type=Path, help="a tone run's folder of the sign-off")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        table = bench.predictions(Path("."), "asdm1.json", args.corner)
        printed = bench.printed_figures(args.folder / "run.log", ("tone_v", "vddd_v"))
        density = (1e-9 * float(table["noise_nv"])) ** 2
        frequency, read, cleaned, figures = tone_spectrum(args.folder, printed["vddd_v"],
                                                          printed["tone_v"], density)
        title = (f"asdm1 tone at {args.corner}: SNDR {figures['sndr_db']:.1f} dB, SFDR "
                 f"{figures['sfdr_dbc']:.1f} dBc ({args.folder})")
        write_png(svg(frequency, read, cleaned, figures["noise_dbfs"], title), args.out)
    except (bench.BenchError, measure.MeasureError, spice.SimulationError, PlotError, KeyError,
            ValueError) as error:
        sys.exit(f"plot: {error}")
    print(f"plot: {args.out}")


if __name__ == "__main__":
    main()
