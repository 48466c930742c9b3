#!/usr/bin/env python3
# ==============================================================================
# plots.py   datasheet curves from the record runs
# ==============================================================================

import argparse
import cmath
import math
import re
import statistics
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# ------------------------------------------------------------------------------
# Channel and runs
# ------------------------------------------------------------------------------

VOLTS_PER_KELVIN = 2.000e-3
KELVIN_AT_ZERO_C = 273.15
CORNERS          = ("tt", "slow_cold", "fast_hot")
COLORS           = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SAMPLES          = 40
TABLE_HERTZ      = (1.0, 1e3, 1e4, 1e5, 1e6)
OTA_C_PER_MV     = 5.6
BUFFER_C_PER_MV  = 0.5
STARTUP_OFFSET_C = 8 * 0.95
LARGEST_PNG      = 100 * 1024
EXTRACTED_MARK   = "* probe_core, extracted by Magic"

# one signoff sim output folder per command, since each empties its own
CORNER_RUN   = "corners"
SUPPLY_RUN   = "supply"
STARTUP_RUN  = "startup"
TT_SAMPLES   = "mismatch_tt"
COLD_SAMPLES = "mismatch_slow_cold"
MODEL_SWEEP  = "model_sweep.txt"
TRIM_ERRORS  = "trim_errors.txt"


class RecordError(Exception):
    pass


def fail(message):
    raise RecordError(message)


# ------------------------------------------------------------------------------
# Reading run folders
# ------------------------------------------------------------------------------

def bench_folder(records, run, bench, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    folder = records / run / "spec" / bench / name
    if not folder.is_dir():
        fail(f"no run folder {folder}")
    return folder


def check_extracted(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        fail(f"no cells.spice in {folder}")
    with cells.open() as stream:
        if not any(line.strip() == EXTRACTED_MARK for line in stream):
            fail(f"{cells} does not hold the extracted probe_core")


def run_settings(folder):
    """Process, supply and temperature as the run's own deck set them."""
    deck = folder / "header.spice"
    if not deck.is_file():
        deck = folder / "run.sp"
    text = deck.read_text()
    process = re.search(r"/corners/(\w\w)\.spice", text)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", text, re.MULTILINE)
    if not (process and temp and vdd):
        fail(f"{deck}: process, .temp or vdd not found")
    return process.group(1), float(vdd.group(1)), float(temp.group(1))


def corner_label(folder, corner):
    process, vdd, temp = run_settings(folder)
    if process == corner:
        return f"{vdd:g} V, {temp:g} C"
    return f"{process}, {vdd:g} V, {temp:g} C"


def read_figures(log):
    if not log.is_file():
        fail(f"no log {log}")
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def read_figure(log, name):
    values = read_figures(log)
    if name not in values or not math.isfinite(values[name]):
        fail(f"{log}: no figure {name}")
    return values[name]


def table(path, columns, least):
    """Rows of an ngspice wrdata file with one header line."""
    if not path.is_file():
        fail(f"no data file {path}")
    lines = path.read_text().splitlines()
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            fail(f"{path}: row '{line.strip()}' does not hold {columns} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            fail(f"{path}: unparsed row '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            fail(f"{path}: value not finite in '{line.strip()}'")
        rows.append(row)
    if len(rows) < least:
        fail(f"{path}: {len(rows)} rows, at least {least} needed")
    return rows


def sample_figures(records, run, bench, corner, log_name, names):
    """One dict of figures per sample, numbered 1 to SAMPLES."""
    samples = {}
    for sample in range(1, SAMPLES + 1):
        folder = bench_folder(records, run, bench, corner, sample)
        check_extracted(folder)
        log = folder / log_name
        samples[sample] = {name: read_figure(log, name) for name in names}
    extra = sorted(path.name for path in (records / run / "spec" / bench).iterdir()
                   if path.name.startswith(f"{corner}_sample_")
                   and int(path.name.rsplit("_", 1)[1]) > SAMPLES)
    if extra:
        fail(f"{bench} at {corner} has more than {SAMPLES} samples: {', '.join(extra)}")
    return samples


def reading_c(vout):
    return vout / VOLTS_PER_KELVIN - KELVIN_AT_ZERO_C


def sigma(values):
    return statistics.stdev(values)


# ------------------------------------------------------------------------------
# Figure helpers
# ------------------------------------------------------------------------------

def new_figure(rows=1, height=4.0, ratios=None, shared=True):
    grid = {"height_ratios": ratios} if ratios else None
    return plt.subplots(rows, 1, figsize=(6.0, height), dpi=100, sharex=shared and rows > 1,
                        gridspec_kw=grid)


def save(figure, path, text):
    lines = textwrap.fill(text, 105)
    inches = 0.05 + 0.12 * (lines.count("\n") + 1)
    figure.text(0.01, 0.005, lines, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, inches / figure.get_figheight(), 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        fail(f"{path} is {size} bytes, over {LARGEST_PNG}")
    print(f"wrote {path} ({size // 1024} KB)")


def caption(bench, run, corners, extra=""):
    text = f"Data: {bench} bench, {', '.join(corners)}, extracted probe_core, build/records/{run}"
    if extra:
        text += f", {extra}"
    return text + ". Drawn by doc/plots/plots.py."


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def spectra(records, bench, data, least, scale, labels):
    """One log-log curve a corner from a two-column wrdata file of a bench."""
    figure, axes = new_figure()
    found = {}
    for corner in CORNERS:
        folder = bench_folder(records, SUPPLY_RUN, bench, corner)
        check_extracted(folder)
        rows = table(folder / data, 2, least)
        found[corner] = (folder, rows)
        axes.loglog([row[0] for row in rows], [scale * row[1] for row in rows],
                    color=COLORS[corner], label=f"{corner} ({corner_label(folder, corner)})")
    xlabel, ylabel, title = labels
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return figure, found


def supply_rejection(records, out):
    figure, found = spectra(records, "ripple", "ripple_transfer.txt", 121, 1.0,
                            ("Ripple frequency (Hz)", "Reading change (C per V of ripple)",
                             "Supply rejection, VDD to VOUT, untrimmed codes"))
    rows_by_corner = {corner: rows for corner, (folder, rows) in found.items()}
    save(figure, out / "supply_rejection.png",
         caption("ripple", SUPPLY_RUN, CORNERS, "|VOUT / VDD| / 2 mV/K"))

    print()
    print("Supply rejection, reading change per volt of VDD ripple (C/V, and VOUT/VDD in dB)")
    print(f"{'Frequency':>10}" + "".join(f"{corner:>22}" for corner in CORNERS))
    for target in TABLE_HERTZ:
        cells = []
        for corner in CORNERS:
            row = next((row for row in rows_by_corner[corner]
                        if abs(row[0] - target) <= 1e-6 * target), None)
            if row is None:
                fail(f"ripple at {corner} has no point at {target:g} Hz")
            decibels = 20 * math.log10(row[1] * VOLTS_PER_KELVIN)
            cells.append(f"{row[1]:10.4g} C/V {decibels:6.1f} dB")
        print(f"{hertz_text(target):>10}" + "".join(f"{cell:>22}" for cell in cells))


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------
# The bands are integrated here on the bench's own density points, with the
# power taken as a power law of frequency between two points, as ngspice
# does. The 10 MHz band is checked against the bench's own rms_c.

NOISE_BANDS = (1e3, 1e5, 1e7)


def band_rms(rows, upper):
    power = 0.0
    for (f1, d1), (f2, d2) in zip(rows, rows[1:]):
        if f2 > upper * (1 + 1e-9):
            break
        s1, s2 = d1 * d1, d2 * d2
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            power += s1 * f1 * math.log(ratio)
        else:
            power += s1 * f1 * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(power)


def noise(records, out):
    figure, rows_by_corner = spectra(records, "noise", "noise_density.txt", 141, 1e6,
                                     ("Frequency (Hz)", "VOUT noise density (uV/rtHz)",
                                      "Output noise at VOUT into 10 pF, untrimmed codes"))
    save(figure, out / "noise.png", caption("noise", SUPPLY_RUN, CORNERS, "density at VOUT"))

    print()
    print("Output noise, rms in degrees from 1 Hz to each band's upper edge")
    print(f"{'Band':>12}" + "".join(f"{corner:>12}" for corner in CORNERS))
    for upper in NOISE_BANDS:
        cells = []
        for corner in CORNERS:
            folder, rows = rows_by_corner[corner]
            degrees = band_rms(rows, upper) / VOLTS_PER_KELVIN
            if upper == NOISE_BANDS[-1]:
                bench = read_figure(folder / "run.log", "rms_c")
                if abs(degrees - bench) > 0.02 * bench:
                    fail(f"noise at {corner}: {degrees:.4f} C by the power-law sum, {bench:.4f} C from the bench")
            cells.append(f"{degrees:10.4f} C")
        print(f"{'to ' + hertz_text(upper):>12}" + "".join(f"{cell:>12}" for cell in cells))


def hertz_text(hertz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if hertz >= scale:
            return f"{hertz / scale:g} {unit}"
    return f"{hertz:g} Hz"


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup(records, out):
    figure, (supply_axes, reading_axes, settle_axes) = new_figure(3, 6.5, (1, 2, 2))
    print()
    print("Start-up on a 10 us ramp to 1.62 V, OFFSET = 24")
    for corner in CORNERS:
        folder = bench_folder(records, STARTUP_RUN, "startup_record", f"{corner}_vdd_1.62")
        check_extracted(folder)
        rows = table(folder / "startup_record.txt", 3, 1000)
        micro = [row[0] * 1e6 for row in rows]
        readings = [reading_c(row[2]) for row in rows]
        final = readings[-1]
        outside = [time for time, reading in zip(micro, readings) if abs(reading - final) > 0.5]
        settle = outside[-1] if outside else 0.0
        color = COLORS[corner]
        supply_axes.plot(micro, [row[1] for row in rows], color=color)
        reading_axes.plot(micro, readings, color=color,
                          label=f"{corner} ({corner_label(folder, corner)}), final {final:.2f} C")
        settle_axes.plot(micro, [reading - final for reading in readings], color=color,
                         label=f"{corner}, within 0.5 C after {settle:.1f} us")
        miss = final - run_settings(folder)[2] - STARTUP_OFFSET_C
        print(f"  {corner:<10} final reading {final:8.3f} C   junction + 7.6 C missed by {miss:+6.3f} C   "
              f"within 0.5 C after {settle:6.1f} us")

    supply_axes.set_ylabel("VDD (V)")
    supply_axes.set_title("Start-up, 10 us supply ramp to 1.62 V, OFFSET = 24 (+7.6 C)")
    reading_axes.set_ylabel("Reading (C)")
    reading_axes.legend(fontsize=8, loc="lower right")
    settle_axes.axhspan(-0.5, 0.5, color="0.9")
    settle_axes.set_ylim(-2, 2)
    settle_axes.set_ylabel("Reading - final (C)")
    settle_axes.set_xlabel("Time (us)")
    settle_axes.set_xlim(0, 100)
    settle_axes.legend(fontsize=8, loc="lower right")
    for axes in (supply_axes, reading_axes, settle_axes):
        axes.grid(True, linewidth=0.3)
    save(figure, out / "startup.png", caption("startup_record", STARTUP_RUN, CORNERS, "--at vdd=1.62"))


# ------------------------------------------------------------------------------
# Core loop gain
# ------------------------------------------------------------------------------
# Tian probe runs as the loop bench writes them: frequency, then real and
# imaginary parts of vx and ix with the voltage probe excited, then with the
# current probe excited.

def loop_gain(row):
    a, b, c, d = (complex(row[index], row[index + 1]) for index in (1, 3, 5, 7))
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def margin(hertz, size, phase):
    result = None
    for index in range(len(hertz) - 1):
        if size[index] >= 1 > size[index + 1]:
            share = math.log(size[index]) / (math.log(size[index]) - math.log(size[index + 1]))
            crossing = math.exp(math.log(hertz[index])
                                + share * (math.log(hertz[index + 1]) - math.log(hertz[index])))
            pm = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
            if result is None or pm < result[0]:
                result = (pm, crossing)
    if result is None:
        fail("core loop gain never falls through one")
    return result


def loop(records, out):
    figure, (gain_axes, phase_axes) = new_figure(2, 5.5)
    print()
    print("Core loop, Tian probe at the OTA output")
    for corner in CORNERS:
        folder = bench_folder(records, CORNER_RUN, "loop", corner)
        check_extracted(folder)
        rows = table(folder / "tian_loop.txt", 9, 10)
        hertz, size, phase = [], [], []
        for row in rows:
            gain = loop_gain(row)
            angle = math.degrees(cmath.phase(gain))
            if phase:
                angle += 360.0 * round((phase[-1] - angle) / 360.0)
            hertz.append(row[0])
            size.append(abs(gain))
            phase.append(angle)
        if abs(phase[0]) > 90 or size[0] <= 1:
            fail(f"loop at {corner}: loop gain not positive and above one at {hertz[0]:g} Hz")
        pm, crossing = margin(hertz, size, phase)

        # the bench's own post step reads the same file
        bench_pm = read_figure(folder / "post.log", "pm_loop_deg")
        if abs(bench_pm - pm) > 0.01:
            fail(f"loop at {corner}: margin {pm:.2f} deg here, {bench_pm:.2f} deg in post.log")

        color = COLORS[corner]
        label = f"{corner} ({corner_label(folder, corner)}), PM {pm:.1f} deg at {crossing / 1e3:.0f} kHz"
        gain_axes.semilogx(hertz, [20 * math.log10(value) for value in size], color=color, label=label)
        phase_axes.semilogx(hertz, phase, color=color)
        gain_axes.plot(crossing, 0, "o", color=color, markersize=4)
        phase_axes.vlines(crossing, -180, pm - 180, color=color, linewidth=2)
        print(f"  {corner:<10} gain at {hertz[0]:g} Hz {20 * math.log10(size[0]):6.1f} dB   "
              f"crossover {crossing / 1e3:7.1f} kHz   phase margin {pm:5.1f} deg")

    gain_axes.axhline(0, color="0.5", linewidth=0.6)
    gain_axes.set_ylabel("Loop gain (dB)")
    gain_axes.set_title("Core loop gain and phase (bars mark the phase margin)")
    gain_axes.legend(fontsize=7)
    phase_axes.axhline(-180, color="0.5", linewidth=0.6)
    phase_axes.set_ylim(-300, 10)
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, out / "loop_gain.png", caption("loop", CORNER_RUN, CORNERS))


# ------------------------------------------------------------------------------
# Mismatch before and after trim
# ------------------------------------------------------------------------------

def mismatch(records, out):
    untrimmed = sample_figures(records, TT_SAMPLES, "untrimmed", "tt", "run.log",
                               ("reading_c", "error_c"))
    trimmed = sample_figures(records, COLD_SAMPLES, "trim", "slow_cold", "command.log",
                             ("end_error_c", "within_2p5"))
    spread = sample_figures(records, TT_SAMPLES, "block_spread", "tt", "run.log",
                            ("ota_offset_mv", "buffer_offset_mv", "reading_c", "error_c"))

    # untrimmed prints |error| only, so the sign comes from the reading and the run's .temp
    junction = run_settings(bench_folder(records, TT_SAMPLES, "untrimmed", "tt", 1))[2]
    before = []
    for sample, values in untrimmed.items():
        signed = values["reading_c"] - junction
        if abs(abs(signed) - values["error_c"]) > 1e-3:
            fail(f"untrimmed sample {sample}: |reading - {junction:g} C| is not the printed error_c")
        before.append(signed)
    after = [values["end_error_c"] for values in trimmed.values()]
    within = sum(values["within_2p5"] for values in trimmed.values())

    # one seed must draw the same mismatch in block_spread as in untrimmed
    for sample, values in spread.items():
        if abs(values["reading_c"] - untrimmed[sample]["reading_c"]) > 1e-3:
            fail(f"sample {sample}: block_spread reads {values['reading_c']} C, "
                 f"untrimmed {untrimmed[sample]['reading_c']} C")

    figure, (before_axes, after_axes) = new_figure(2, 5.5, shared=False)
    reach = max(11, math.ceil(max(map(abs, before))) + 1)
    before_axes.hist(before, bins=range(-reach, reach + 1), color="0.55", edgecolor="black", linewidth=0.5)
    before_axes.axvline(-10, color="tab:red", linestyle="--", linewidth=0.8)
    before_axes.axvline(10, color="tab:red", linestyle="--", linewidth=0.8)
    before_axes.set_title(f"Before trim, tt, 25 C: mean {statistics.mean(before):+.2f} C, "
                          f"sigma {sigma(before):.2f} C", fontsize=10)
    before_axes.set_xlabel("Reading error at the untrimmed codes (C)")
    tenths = max(30, math.ceil(max(after) * 10) + 1)
    after_axes.hist(after, bins=[step / 10 for step in range(tenths + 1)], color="0.55", edgecolor="black",
                    linewidth=0.5)
    after_axes.axvline(2.5, color="tab:red", linestyle="--", linewidth=0.8)
    after_axes.set_title(f"After trim, slow_cold, 1.62 V: worst {max(after):.2f} C, "
                         f"{within:.0f} of {SAMPLES} within 2.5 C", fontsize=10)
    after_axes.set_xlabel("Largest |error| at -40 C and 125 C after each sample's own trim (C)")
    for axes in (before_axes, after_axes):
        axes.set_ylabel("Samples")
        axes.grid(True, linewidth=0.3)
    save(figure, out / "mismatch.png",
         f"Data: untrimmed bench, tt, build/records/{TT_SAMPLES}, and trim bench, slow_cold, "
         f"build/records/{COLD_SAMPLES}, {SAMPLES} seeds each, extracted probe_core. "
         "Drawn by doc/plots/plots.py.")

    print()
    print(f"Mismatch, {SAMPLES} samples")
    print(f"  before trim, tt, 25 C     mean {statistics.mean(before):+7.3f} C   sigma {sigma(before):6.3f} C   "
          f"from {min(before):+7.3f} to {max(before):+7.3f} C   worst |error| {max(map(abs, before)):6.3f} C")
    print(f"  after trim, slow_cold     mean {statistics.mean(after):7.3f} C   sigma {sigma(after):6.3f} C   "
          f"worst {max(after):6.3f} C   within 2.5 C: {within:.0f} of {SAMPLES}")

    block_budget(spread, out)


def block_budget(spread, out):
    ota = [values["ota_offset_mv"] for values in spread.values()]
    buffer = [values["buffer_offset_mv"] for values in spread.values()]
    error = [values["error_c"] for values in spread.values()]

    # DB above A adds the OTA offset to dVBE across R1, so both offsets raise the reading
    remainder = [e - OTA_C_PER_MV * o - BUFFER_C_PER_MV * b for e, o, b in zip(error, ota, buffer)]

    rows = [
        ("OTA input offset", f"{statistics.mean(ota):.3f}", f"{sigma(ota):.3f}", f"{OTA_C_PER_MV:g}",
         sigma(ota) * OTA_C_PER_MV),
        ("Buffer offset", f"{statistics.mean(buffer):.3f}", f"{sigma(buffer):.3f}", f"{BUFFER_C_PER_MV:g}",
         sigma(buffer) * BUFFER_C_PER_MV),
        ("Remainder (pnp, mirrors, resistors, DAC)", "", "", "", sigma(remainder)),
        ("Reading error", "", "", "", sigma(error)),
    ]
    print()
    print(f"Spread by block, untrimmed codes, tt, 25 C, {SAMPLES} samples")
    print(f"  {'Contribution':<42}{'mean (mV)':>11}{'sigma (mV)':>12}{'C per mV':>10}{'sigma (C)':>11}")
    for name, mean_mv, sigma_mv, scale, sigma_c in rows:
        print(f"  {name:<42}{mean_mv:>11}{sigma_mv:>12}{scale:>10}{sigma_c:>11.3f}")

    names = ["OTA offset", "Buffer offset", "Remainder", "Reading error"]
    values = [sigma(ota) * OTA_C_PER_MV, sigma(buffer) * BUFFER_C_PER_MV, sigma(remainder), sigma(error)]
    figure, axes = new_figure(1, 2.8)
    bars = axes.barh(names[::-1], values[::-1], color=["0.3", "0.65", "0.65", "0.65"])
    axes.bar_label(bars, fmt="%.2f C", fontsize=8, padding=3)
    axes.set_xlim(0, max(values) * 1.25)
    axes.set_xlabel("Sigma of the reading (C)")
    axes.set_title(f"Untrimmed error by block, tt, 25 C, {SAMPLES} samples", fontsize=10)
    axes.grid(True, axis="x", linewidth=0.3)
    save(figure, out / "error_budget.png",
         f"Data: block_spread bench, tt, build/records/{TT_SAMPLES}, extracted probe_core. "
         f"OTA at {OTA_C_PER_MV} C/mV, buffer at {BUFFER_C_PER_MV} C/mV. Drawn by doc/plots/plots.py.")


# ------------------------------------------------------------------------------
# Error after trim against temperature
# ------------------------------------------------------------------------------

def trim_errors(records, out):
    """Returns False when the trim bench's sweep files are missing."""
    paths = {corner: records / CORNER_RUN / "spec" / "trim" / corner / TRIM_ERRORS for corner in CORNERS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    target = out / "error_after_trim.png"
    if missing:
        print()
        print("Skipped error_after_trim.png, the trim bench wrote no sweep file:")
        for path in missing:
            print(f"  missing {path}")
        if target.exists():
            target.unlink()
            print(f"  removed the old {target}")
        return False

    model = read_model(records / MODEL_SWEEP)
    figure, axes_list = new_figure(3, 7.0)
    styles = {1.62: "o-", 1.8: "s--", 1.98: "^:"}
    for axes, corner in zip(axes_list, CORNERS):
        path = paths[corner]
        check_extracted(path.parent)
        lines = path.read_text().splitlines()
        if not lines or lines[0].split() != ["temp_c", "supply_v", "error_c"]:
            fail(f"{path}: header is not 'temp_c supply_v error_c'")
        series = {}
        for row in table(path, 3, 2):
            series.setdefault(round(row[1], 3), []).append((row[0], row[2]))
        for supply, points in sorted(series.items()):
            points.sort()
            axes.plot([p[0] for p in points], [p[1] for p in points], styles.get(supply, "x-"),
                      color=COLORS[corner], markersize=3, linewidth=0.8, label=f"{supply:g} V")
        if corner in model:
            points = sorted(model[corner])
            axes.plot([p[0] for p in points], [p[1] for p in points], color="0.5", linewidth=1.5,
                      label="model")
        for limit in (-2.0, 2.0):
            axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.6)
        axes.set_ylabel("Error (C)")
        process = run_settings(path.parent)[0]
        axes.set_title(f"{corner} ({process} models, {', '.join(f'{v:g}' for v in sorted(series))} V)",
                       fontsize=9)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, ncol=4, loc="lower center")
    axes_list[-1].set_xlabel("Junction temperature (C)")
    figure.suptitle("Error after two-point trim at 25 C and 105 C", fontsize=11)
    save(figure, target,
         caption("trim", CORNER_RUN, CORNERS, "model lines from build/records/model_sweep.txt"
                 if model else "no model sweep"))
    return True


def read_model(path):
    if not path.is_file():
        print(f"No model lines, {path} is missing")
        return {}
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["corner", "temp_c", "error_c"]:
        fail(f"{path}: header is not 'corner temp_c error_c'")
    model = {}
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS:
            fail(f"{path}: unparsed row '{line.strip()}'")
        try:
            temp, error = float(fields[1]), float(fields[2])
        except ValueError:
            fail(f"{path}: unparsed row '{line.strip()}'")
        model.setdefault(fields[0], []).append((temp, error))
    return model


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from build/records.")
    parser.add_argument("--records", type=Path, default=Path("build/records"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--only-supply", action="store_true",
                        help="draw only the supply rejection and noise curves")
    parser.add_argument("--only-startup", action="store_true",
                        help="draw only the start-up curve")
    parser.add_argument("--allow-missing-trim-errors", action="store_true",
                        help="exit 0 while the trim bench writes no trim_errors.txt")
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)

    try:
        if options.only_startup:
            startup(options.records, options.out)
            return 0
        supply_rejection(options.records, options.out)
        noise(options.records, options.out)
        if options.only_supply:
            return 0
        startup(options.records, options.out)
        loop(options.records, options.out)
        mismatch(options.records, options.out)
        complete = trim_errors(options.records, options.out)
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    if not complete and not options.allow_missing_trim_errors:
        print("plots: error_after_trim.png was skipped", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
