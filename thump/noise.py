"""Equivalent noise charge from an ngspice .noise output spectrum."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19
TOTAL_PREFIX = "onoise_total"


class NoiseInputError(ValueError):
    pass


# Spectrum file
#
# Plain text as written in the noise1 plot by `wrdata FILE onoise_spectrum`, with
# sqrnoise unset: one point a line, two numbers separated by white space, frequency
# in Hz and output noise density in V/sqrt(Hz). Frequencies must be positive and
# strictly increasing. Blank lines are ignored. One header line is accepted as the
# first line when its first word is "frequency" (what wr_vecnames writes).

def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"{path}: spectrum file not found")

    frequencies = []
    densities = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if not frequencies and number == 1 and fields[0].lower() == "frequency":
                continue
            if len(fields) != 2:
                raise NoiseInputError(
                    f"{path}:{number}: expected 2 columns (frequency, density), found {len(fields)}")
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except ValueError:
                raise NoiseInputError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(frequency) and math.isfinite(density)):
                raise NoiseInputError(f"{path}:{number}: value is not finite: {line.strip()!r}")
            if frequency <= 0.0:
                raise NoiseInputError(f"{path}:{number}: frequency {frequency:g} Hz is not positive")
            if density < 0.0:
                raise NoiseInputError(f"{path}:{number}: noise density {density:g} is negative")
            if frequencies and frequency <= frequencies[-1]:
                raise NoiseInputError(
                    f"{path}:{number}: frequency {frequency:g} Hz does not increase "
                    f"(previous {frequencies[-1]:g} Hz)")
            frequencies.append(frequency)
            densities.append(density)

    if not frequencies:
        raise NoiseInputError(f"{path}: no spectrum points (empty file)")
    if len(frequencies) < 2:
        raise NoiseInputError(f"{path}: need at least 2 spectrum points, found 1")
    return np.array(frequencies), np.array(densities)


def integrated_noise(frequencies, densities):
    """Output noise in V rms, integrating density squared over the given points."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(densities, dtype=float) ** 2

    # Trapezoid in ln f of f*S(f). On a logarithmic grid this is far closer than a
    # trapezoid in f, which overestimates the falling tails by percents at 10 points a decade.
    step = np.diff(np.log(frequencies))
    weighted = power * frequencies
    return math.sqrt(float(np.sum(step * (weighted[1:] + weighted[:-1]) / 2.0)))


def volts_per_electron(gain_mv_fc):
    gain = float(gain_mv_fc)
    if not math.isfinite(gain) or gain <= 0.0:
        raise NoiseInputError(f"charge gain must be positive, got {gain_mv_fc} mV/fC")
    return gain * 1e-3 / 1e-15 * ELECTRON_CHARGE


def enc_electrons(spectrum_path, gain_mv_fc):
    per_electron = volts_per_electron(gain_mv_fc)
    frequencies, densities = read_spectrum(spectrum_path)
    return integrated_noise(frequencies, densities) / per_electron


# Per-device totals
#
# Lines "onoise_total_<device> = value" as printed by `print all` in the noise2 plot
# when .noise has a points-per-summary argument, and one line a noise source named
# <device>_<source>. A device is a name that extends no other listed name. Source
# names may hold spaces (the kit's resistors give "nr1_body 1/f noise").
#
# We add up each device's sources rather than take its own line, because ngspice 45
# prints a wrong device line for the PSP (OSDI) MOS models, several times the sum of
# their sources, while onoise_total holds the sources. Their flicker source is
# printed twice, the first time as zero. An instance name that extends another
# instance's name with an underscore (r1 and r1_b) would be counted twice, and the
# check against onoise_total stops that.

def read_noise_totals(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"{path}: noise listing not found")

    total = None
    entries = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text.startswith(TOTAL_PREFIX):
                continue
            name, _, value = text.partition("=")
            name = name.strip()
            try:
                number_value = float(value)
            except ValueError:
                raise NoiseInputError(f"{path}:{number}: garbled noise total: {text!r}") from None
            if (not math.isfinite(number_value) or number_value < 0.0
                    or not (name == TOTAL_PREFIX or name.startswith(TOTAL_PREFIX + "_"))):
                raise NoiseInputError(f"{path}:{number}: garbled noise total: {text!r}")
            if name == TOTAL_PREFIX:
                total = number_value
            else:
                entries.append((name[len(TOTAL_PREFIX) + 1:], number_value))

    if total is None:
        raise NoiseInputError(f"{path}: no {TOTAL_PREFIX} line")
    if not entries:
        raise NoiseInputError(f"{path}: no per-device totals (give .noise a points-per-summary value)")
    return total, entries


def device_powers(listing_path, units="V"):
    """Noise power of each device at the output, and the total, in V^2."""
    if units not in ("V", "V2"):
        raise NoiseInputError(f"units must be V or V2, got {units!r}")
    total, entries = read_noise_totals(listing_path)

    def as_power(value):
        return value ** 2 if units == "V" else value

    names = sorted({name for name, _ in entries})
    devices = [name for name in names
               if not any(name != other and name.startswith(other + "_") for other in names)]
    power = {}
    for device in devices:
        sources = [as_power(value) for name, value in entries if name.startswith(device + "_")]
        if sources:
            power[device] = sum(sources)
        else:
            power[device] = sum(as_power(value) for name, value in entries if name == device)

    total_power = as_power(total)
    device_sum = sum(power.values())
    if total_power <= 0.0 or abs(device_sum / total_power - 1.0) > 0.02:
        raise NoiseInputError(
            f"{listing_path}: device noise does not add up to {TOTAL_PREFIX} in {units} "
            f"(sum {device_sum:.4g}, total {total_power:.4g}); check the units, that the listing "
            f"is complete and that no instance name extends another with an underscore")
    return power, total_power


def largest_contributors(listing_path, gain_mv_fc, count=10, units="V"):
    """Devices by noise power, as (device, enc_e, share of output power)."""
    per_electron = volts_per_electron(gain_mv_fc)
    power, total_power = device_powers(listing_path, units)
    ranked = sorted(power, key=lambda name: power[name], reverse=True)[:count]
    return [(name, math.sqrt(power[name]) / per_electron, power[name] / total_power) for name in ranked]


def block_noise(listing_path, gain_mv_fc, block, units="V"):
    """ENC and power share of every device whose instance path holds `block` (x_channel.xservo)."""
    per_electron = volts_per_electron(gain_mv_fc)
    power, total_power = device_powers(listing_path, units)
    members = [name for name in power if f".{block}." in f".{name}."]
    if not members:
        raise NoiseInputError(f"{listing_path}: no device in block {block!r}")
    block_power = sum(power[name] for name in members)
    return math.sqrt(block_power) / per_electron, block_power / total_power


def print_contributors(listing_path, gain_mv_fc, count=10, units="V", stream=None):
    print_rows(largest_contributors(listing_path, gain_mv_fc, count, units), stream)


def print_rows(rows, stream=None):
    stream = stream or sys.stdout
    width = max(len(name) for name, _, _ in rows)
    print(f"{'device':<{width}}  {'enc_e':>8}  {'share_pct':>9}", file=stream)
    for name, enc, share in rows:
        print(f"{name:<{width}}  {enc:8.1f}  {100.0 * share:9.2f}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thump.noise",
                                     description="ENC in electrons rms from an ngspice output noise spectrum.")
    parser.add_argument("spectrum", help="wrdata file of onoise_spectrum: frequency (Hz), density (V/sqrt(Hz))")
    parser.add_argument("--gain-mv-fc", type=float, required=True,
                        help="charge gain at the same output, peak volts per charge in mV/fC")
    parser.add_argument("--contributors", metavar="LISTING",
                        help="ngspice 'print all' listing of the noise2 plot, to rank devices")
    parser.add_argument("--count", type=int, default=10, help="devices to list")
    parser.add_argument("--block", action="append", default=[], metavar="NAME=PATH",
                        help="print NAME_enc_e, the noise of the devices under instance PATH "
                             "(servo=x_channel.xservo); needs --contributors")
    parser.add_argument("--units", choices=("V", "V2"), default="V",
                        help="units of the listing totals (V2 when sqrnoise is set)")
    arguments = parser.parse_args(argv)

    try:
        enc = enc_electrons(arguments.spectrum, arguments.gain_mv_fc)
        rows = []
        blocks = []
        if arguments.block and not arguments.contributors:
            raise NoiseInputError("--block needs --contributors")
        if arguments.contributors:
            rows = largest_contributors(arguments.contributors, arguments.gain_mv_fc,
                                        arguments.count, arguments.units)
        for item in arguments.block:
            name, separator, path = item.partition("=")
            if not separator or not name or not path:
                raise NoiseInputError(f"--block takes NAME=PATH, got {item!r}")
            enc_block, share = block_noise(arguments.contributors, arguments.gain_mv_fc, path,
                                           arguments.units)
            blocks.append((name, enc_block, share))
    except NoiseInputError as error:
        print(f"thump.noise: error: {error}", file=sys.stderr)
        return 1

    print(f"enc_e = {enc:.2f}")
    for name, enc_block, share in blocks:
        print(f"{name}_enc_e = {enc_block:.2f}")
        print(f"{name}_share_pct = {100.0 * share:.3f}")
    if rows:
        print_rows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
