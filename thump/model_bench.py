"""Model bench: block runs on transistors feed the channel model, whose pulse gain meets the transistors'."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from thump import model_fit, noise

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"
OSDI = ROOT / "build" / "model" / "thump.osdi"
STDCELL_SPICE = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

INJECTION_S = 200e-9
EDGE_S = 1e-9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# Decks
#
# Each run copies a deck from benches/ with the .inc files it includes into its own folder. The
# netlist that signoff hands over replaces the deck's own copies of the leaf cells, the kit's standard
# cells and the header (models, corner, supplies) go in after the title, and every ngspice runs on
# one thread. A caller may hand a file of its own in place of one from circuits/ (circuits=).

def prepare(deck, folder, header, netlist, stdcells, params=None, circuits=None):
    folder.mkdir(parents=True, exist_ok=True)
    cells = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    if not cells:
        raise BenchError(f"{netlist}: no subcircuits")
    _copy(BENCHES / deck, folder / deck, cells, stdcells, params or {},
          top=[f".include {header}", f".include {netlist}"], circuits=circuits)
    return folder / deck


def _copy(source, target, cells, stdcells, params, top=None, circuits=None):
    if not source.is_file():
        raise BenchError(f"{source}: deck not found")
    circuits = circuits or {}
    lines = source.read_text().splitlines()
    output = lines[:1] + (top or [])
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            name = match.group(1)
            if name.startswith("../circuits/"):
                cell = Path(name).stem
                # the caller's file first
                if Path(name).name in circuits:
                    if cell in cells:
                        raise BenchError(f"{name} has a replacement, but the netlist also defines {cell}")
                    line = f".include {circuits[Path(name).name]}"
                elif cell in cells:
                    continue
                else:
                    line = f".include {CIRCUITS / Path(name).name}"
            elif name == "sg13g2_stdcell.spice":
                line = f".include {stdcells}"
            elif (source.parent / name).is_file():
                _copy(source.parent / name, target.parent / name, cells, stdcells, params, circuits=circuits)
        elif line.lower().startswith(".param"):
            for key, value in params.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
        elif line.strip().lower() == ".control":
            output.append(line)
            output.append("set num_threads=1")
            if target.name == "model_channel.sp":
                output.append(f"pre_osdi {OSDI}")
            continue
        output.append(line)
    target.write_text("\n".join(output) + "\n")


def simulate(deck, names):
    """Runs one deck in its folder and returns the figures it printed under the given names."""
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {status}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error:" in lowered or "measure failed" in lowered \
                or "timestep too small" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{deck.name}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck.name}: no {', '.join(missing)} in {log}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{deck.name}: {name} is not finite")
    return figures


# Model card

def card(csa, shaper, input_level, output_limit, trim_step, offset, servo_tau, enc, corner):
    parameters = {
        "charge_gain": csa.charge_gain,
        "tau_decay": csa.tau_decay,
        "tau_rise": csa.tau_rise,
        "input_level": input_level,
        "shaper_gain": shaper.gain,
        "tau_copy": shaper.tau_copy,
        "tau_zero": shaper.tau_zero,
        "tau_pole": shaper.tau_pole,
        "tau_stage1": shaper.tau_stage1,
        "tau_stage2": shaper.tau_stage2,
        "output_limit": output_limit,
        "tau_servo": servo_tau,
        "trim_step": trim_step,
        "offset": offset,
    }
    body = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return (f"* THUMP model card at {corner}, written by thump.model_bench from block runs at that corner\n"
            f".param enc_electrons={enc:.1f}\n"
            f".model thump thump_channel {body}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(_env("SIGNOFF_DIR"))
        header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
        corner = _env("SIGNOFF_CORNER")
        stdcells = Path(_env("PDK_ROOT")) / STDCELL_SPICE
        if not stdcells.is_file():
            raise BenchError(f"no standard-cell netlist at {stdcells}")
        if not OSDI.is_file():
            raise BenchError(f"no compiled model at {OSDI}; run make model")

        def run(deck, names, **params):
            return simulate(prepare(deck, folder / Path(deck).stem, header, netlist, stdcells, params), names)

        # csa alone, loaded by the shaper's input
        csa_run = run("model_csa.sp", ["csa_level", "input_level", "charge_fc"])
        csa_wave = model_fit.read_waveform(folder / "model_csa" / "csa_wave.txt", 1)
        csa = model_fit.fit_csa(csa_wave, csa_run["charge_fc"] * 1e-15, INJECTION_S, EDGE_S, INJECTION_S + 1e-6)

        # shaper alone, driven at the csa's level
        shaper_run = run("model_shaper.sp", ["step_mv", "output_limit"], csa_level=f"{csa_run['csa_level']:.6f}")
        shaper_wave = model_fit.read_waveform(folder / "model_shaper" / "shaper_wave.txt", 2)
        shaper = model_fit.fit_shaper(shaper_wave[:, [0, 2]], shaper_run["step_mv"] * 1e-3, INJECTION_S,
                                      EDGE_S, 2.7e-6)

        # trim step, servo and ENC on the whole channel
        trim = run("model_trim.sp", ["trim_step_mv", "offset_mv"])
        servo = run("servo_loop.sp", ["servo_tau_us"])
        noise_run = run("noise.sp", ["gain_mv_fc"])
        enc = noise.enc_electrons(folder / "noise" / "onoise.txt", noise_run["gain_mv_fc"])

        # transistor pulse gain, from the noise run's pulse: that is the pulse bench's pulse with the
        # leakage's 103 Mohm noise resistor beside the 1.5 Mohm strip bias, and its gain is within 2e-6
        # of the pulse bench's, so the pulse bench is not run again here
        transistor_gain = noise_run["gain_mv_fc"]

        # the model from those figures
        (folder / "model_channel").mkdir(exist_ok=True)
        (folder / "model_channel" / "model_card.sp").write_text(card(
            csa, shaper, csa_run["input_level"], shaper_run["output_limit"], trim["trim_step_mv"] * 1e-3,
            trim["offset_mv"] * 1e-3, servo["servo_tau_us"] * 1e-6, enc, corner))
        model = run("model_channel.sp", ["gain_mv_fc"])
    except (BenchError, model_fit.WaveformError, model_fit.FitError, noise.NoiseInputError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    error_pct = abs(model["gain_mv_fc"] - transistor_gain) / transistor_gain * 100
    print(f"csa: charge gain {csa.gain_mv_fc:.4f} mV/fC, decay {csa.tau_decay * 1e9:.2f} ns, "
          f"rise {csa.tau_rise * 1e9:.3f} ns, fit rms {csa.rms_error * 1e3:.4f} mV")
    print(f"shaper: midband gain {shaper.gain:.2f}, zero {shaper.tau_zero * 1e9:.1f} ns, "
          f"pole {shaper.tau_pole * 1e9:.2f} ns, stages {shaper.tau_stage1 * 1e9:.2f} and "
          f"{shaper.tau_stage2 * 1e9:.2f} ns, copy {shaper.tau_copy * 1e6:.3f} us, "
          f"fit rms {shaper.rms_error * 1e3:.4f} mV, limit {shaper_run['output_limit']:.3f} V")
    print(f"trim step {trim['trim_step_mv']:.3f} mV, offset {trim['offset_mv']:.3f} mV, "
          f"servo {servo['servo_tau_us']:.1f} us, ENC {enc:.0f} e")
    print(f"model_gain_mv_fc = {model['gain_mv_fc']:.4f}")
    print(f"transistor_gain_mv_fc = {transistor_gain:.4f}")
    print(f"gain_error_pct = {error_pct:.3f}")
    return 0


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
