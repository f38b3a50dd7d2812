"""Running the channel's behavioural model in ngspice: decks, workers, result rows and the noise source's size."""

import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thump.model_card import ELECTRONS_PER_FC

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "thump.osdi"
VA = ROOT / "model" / "thump.va"
VVP = ROOT / "build" / "rtl" / "calibration.vvp"

# Uniform trrandom: here a Gaussian trrandom source after setseed started its sequence one value early or
# late depending on the run before, so a seed did not fix its noise. The uniform source repeats exactly.
# The shaper sums some tens of held values, so the output is Gaussian to a few percent of kurtosis
# (printed with the sizing).
NOISE_STEP = 1e-9
UNIFORM_STD_PER_AMPLITUDE = 1.0 / math.sqrt(3.0)
MAX_WORKERS = 2


class ModelRunError(RuntimeError):
    pass


# Running

def run_ngspice(deck, folder, name, guard_seconds=3600):
    """Run one deck in its own folder; the guard only stops a hung run, which then fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                                timeout=guard_seconds, env=environment)
    except FileNotFoundError:
        raise ModelRunError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"{deck_path}: no end after {guard_seconds} s (hang guard)") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelRunError(f"{deck_path}: ngspice exit code {result.returncode}, see {log_path}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if "timestep too small" in lowered or "could not find" in lowered or lowered.startswith("error"):
            raise ModelRunError(f"{deck_path}: {line.strip()} (see {log_path})")
    return result.stdout


def run_decks(jobs, workers=MAX_WORKERS):
    """jobs: (deck, folder, name); at most MAX_WORKERS ngspice processes at a time."""
    workers = max(1, min(int(workers), MAX_WORKERS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_ngspice, *job) for job in jobs]
        return [future.result() for future in futures]


def result_rows(text, tag, columns, count=None):
    """Lines 'tag v1 v2 ...' as float rows; a garbled row or a wrong count fails."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise ModelRunError(f"garbled {tag} row, expected {columns} values: {line.strip()!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelRunError(f"garbled {tag} row: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelRunError(f"{tag} row holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if count is not None and len(rows) != count:
        raise ModelRunError(f"expected {count} {tag} rows, found {len(rows)}")
    if not rows:
        raise ModelRunError(f"no {tag} rows in the output")
    return rows


# Deck pieces

def spice_value(value):
    return f"{value:.9g}"


def channel_lines(noise_node="noise", trim="1000", half=False):
    """The model instance with a static trim code (1000 is the middle) and the threshold from node thr."""
    bits = [f"v_trim{3 - i} trim{3 - i} 0 {{logic_high}}" if bit == "1" else f"v_trim{3 - i} trim{3 - i} 0 0"
            for i, bit in enumerate(trim)]
    bits.append(f"v_half half 0 {'{logic_high}' if half else '0'}")
    return bits + [
        "b_thp vthp 0 v = 1.0 + v(thr) / 2",
        "b_thn vthn 0 v = 1.0 - v(thr) / 2",
        f"n1 in {noise_node} vthp vthn trim3 trim2 trim1 trim0 half hit shp shn thump",
    ]


def noise_lines(amplitude, step=NOISE_STEP, gate="pwl(0 0 1n 0 1.001n 1)"):
    """The seeded noise source at the noise port, gated so that the operating point sees none.

    Across runs in one process trrandom keeps its last value into the next operating point, and the
    shaper's 1.3 us copy would then hold a random offset through the start of the run.
    """
    return [
        f"v_random random 0 dc 0 trrandom(1 {spice_value(step)} 0 {spice_value(amplitude)})",
        f"v_noise_gate noise_gate 0 {gate}",
        "b_noise noise 0 v = v(random) * v(noise_gate)",
    ]


def deck_text(title, card_path, logic_supply, body, control):
    lines = [title, f".include {Path(card_path).resolve()}", f".param logic_high={spice_value(logic_supply)}"]
    lines += body
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_built(need_logic=False):
    if not OSDI.is_file():
        raise ModelRunError(f"{OSDI} is missing; run make model")
    if need_logic and not VVP.is_file():
        raise ModelRunError(f"{VVP} is missing; run make rtl")


# Sizing

def response_energy(times, values):
    """Integral of the squared response, trapezoid over the simulated points."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 3:
        raise ModelRunError("response needs matching time and value arrays of at least 3 points")
    if np.any(np.diff(times) <= 0.0):
        raise ModelRunError("response times must increase")
    squared = values ** 2
    return float(np.sum(np.diff(times) * (squared[1:] + squared[:-1]) / 2.0))


def output_rms_per_source_std(energy, pulse_height, step):
    """Output rms per unit std of a source held for `step`, from the response to one held pulse.

    For held values a_k of variance s^2 the output variance, averaged over the phase within a step,
    is s^2 / step times the integral of the squared response to a unit pulse of width step.
    """
    if energy <= 0.0 or pulse_height == 0.0 or step <= 0.0:
        raise ModelRunError("sizing needs a positive response energy, pulse height and step")
    return math.sqrt(energy / (pulse_height ** 2 * step))


def excess_kurtosis(pulse_response, step):
    """Excess kurtosis of the output for uniform held values (-1.2 each), from the sampled pulse response."""
    weights = np.asarray(pulse_response, dtype=float)
    second = np.sum(weights ** 2)
    return -1.2 * float(np.sum(weights ** 4)) / float(second ** 2)


def target_rms(enc_electrons, gain_v_fc):
    return enc_electrons / ELECTRONS_PER_FC * gain_v_fc


def noise_sizing(card, folder, step=NOISE_STEP, check_seconds=300e-6, enc_electrons=None):
    """Gain, noise transfer and the trrandom amplitude that gives the card's ENC at the shaper output."""
    check_built()
    model = card["model"]
    enc = card["enc_electrons"] if enc_electrons is None else float(enc_electrons)
    supply = model["logic_supply"]
    folder = Path(folder)
    height = 1e-3
    pulse_start = 200e-9
    window = 6e-6

    body = [
        "c_strip in 0 13p",
        "c_cal cal in 100f",
        "v_cal cal_drive 0 pwl(0 0 200n 0 201n 10m)",
        "r_cal cal_drive cal 50",
        "v_noise noise 0 0",
        "v_thr thr 0 1",
    ] + channel_lines()
    control = [
        "save v(shp) v(shn)",
        "tran 0.05n 1u 0 0.05n",
        "let vd = v(shp) - v(shn)",
        "meas tran base find vd at=199n",
        "meas tran peak max vd from=200n to=400n",
        "let gain = peak - base",
        "echo gainrow $&gain",
    ]
    gain_text = run_ngspice(deck_text("THUMP model gain for the noise sizing", card["path"], supply, body, control),
                            folder, "gain")
    gain = result_rows(gain_text, "gainrow", 1, 1)[0][0]
    if gain <= 0.0:
        raise ModelRunError(f"model gain {gain:g} V/fC is not positive")

    # response to one held value
    edge = 1e-12
    body = [
        "c_strip in 0 13p",
        f"v_noise noise 0 pwl(0 0 {spice_value(pulse_start)} 0 {spice_value(pulse_start + edge)} "
        f"{spice_value(height)} {spice_value(pulse_start + step)} {spice_value(height)} "
        f"{spice_value(pulse_start + step + edge)} 0)",
        "v_thr thr 0 1",
    ] + channel_lines()
    control = [
        "save v(shp) v(shn)",
        f"tran 0.02n {spice_value(pulse_start + window)} 0 0.05n",
        "let vd = v(shp) - v(shn)",
        "wrdata pulse_response.txt vd",
    ]
    run_ngspice(deck_text("THUMP model response to one held noise value", card["path"], supply, body, control),
                folder, "pulse")
    data = read_wrdata(folder / "pulse_response.txt")
    times, values = data[:, 0], data[:, 1]
    after = times >= pulse_start - 1e-9
    energy = response_energy(times[after], values[after])
    per_std = output_rms_per_source_std(energy, height, step)

    # held-value response sampled once a step, for the shape of the output distribution
    grid = pulse_start + step / 2 + step * np.arange(int(window / step) - 1)
    kurtosis = excess_kurtosis(np.interp(grid, times, values) / height, step)

    wanted = target_rms(enc, gain)
    source_std = wanted / per_std
    amplitude = source_std / UNIFORM_STD_PER_AMPLITUDE

    # long run without charge, the check
    body = [
        "c_strip in 0 13p",
        "v_thr thr 0 1",
    ] + noise_lines(amplitude, step) + channel_lines()
    settle = 20e-6
    control = [
        "save v(shp) v(shn) v(random)",
        "setseed 1",
        f"tran 0.5n {spice_value(check_seconds + settle)} 0 0.5n",
        "let vd = v(shp) - v(shn)",
        f"meas tran out_rms rms vd from={spice_value(settle)} to={spice_value(check_seconds + settle)}",
        f"meas tran source_rms rms v(random) from={spice_value(settle)} to={spice_value(check_seconds + settle)}",
        "echo checkrow $&out_rms $&source_rms",
    ]
    check_text = run_ngspice(deck_text("THUMP model output noise, long run without charge", card["path"], supply,
                                       body, control), folder, "long_run")
    out_rms, source_rms = result_rows(check_text, "checkrow", 2, 1)[0]

    return {
        "enc_electrons": enc,
        "gain_v_fc": gain,
        "step_s": step,
        "response_energy": energy,
        "rms_per_source_std": per_std,
        "target_rms_v": wanted,
        "source_std_v": source_std,
        "trrandom_amplitude_v": amplitude,
        "check_seconds": check_seconds,
        "check_output_rms_v": out_rms,
        "check_source_std_v": source_rms,
        "output_excess_kurtosis": kurtosis,
    }


def check_sizing(sizing, tolerance=0.05):
    """The long run must agree with the sizing from the pulse response."""
    ratio_source = sizing["check_source_std_v"] / sizing["source_std_v"]
    ratio_output = sizing["check_output_rms_v"] / sizing["target_rms_v"]
    for label, ratio in (("source std", ratio_source), ("output rms", ratio_output)):
        if not abs(ratio - 1.0) <= tolerance:
            raise ModelRunError(f"noise sizing: the long run's {label} is {ratio:.3f} of the sized value")
    return ratio_source, ratio_output


def sizing_lines(sizing):
    gain = sizing["gain_v_fc"]
    return [
        f"model gain {gain * 1e3:.2f} mV/fC, ENC {sizing['enc_electrons']:.0f} e "
        f"= {sizing['enc_electrons'] / ELECTRONS_PER_FC:.4f} fC",
        f"output rms wanted {sizing['target_rms_v'] * 1e3:.3f} mV "
        f"({sizing['enc_electrons']:.0f} e x {gain / ELECTRONS_PER_FC * 1e6:.3f} uV/e)",
        f"noise port: uniform values held {sizing['step_s'] * 1e9:.2f} ns, "
        f"{sizing['rms_per_source_std']:.4f} V rms out per V of source std (pulse response)",
        f"source std {sizing['source_std_v'] * 1e3:.4f} mV, trrandom(1 {sizing['step_s']:.3g} 0 "
        f"{sizing['trrandom_amplitude_v']:.6g})",
        f"long run without charge ({sizing['check_seconds'] * 1e6:.0f} us): output {sizing['check_output_rms_v'] * 1e3:.3f} "
        f"mV rms, source {sizing['check_source_std_v'] * 1e3:.4f} mV rms",
        f"output excess kurtosis from uniform values {sizing['output_excess_kurtosis']:.3f}",
    ]


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise ModelRunError(f"{path}: ngspice wrote no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelRunError(f"{path}: garbled data ({error})") from None
    if data.shape[0] < 3 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise ModelRunError(f"{path}: too few or bad data rows")
    return data
