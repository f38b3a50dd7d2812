"""gm/ID and gm/Ic tables of the kit devices at the typical corner, from ngspice."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thump import plots

KIT = "ihp-sg13g2"
TEMPERATURE_C = 27.0
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

MOS_WIDTH_UM = 10.0
MOS_LENGTHS_UM = (0.45, 1.0, 2.0, 4.0)
MOS_VDS = 0.6
# source and drain of one finger, 0.34 um long as the kit's cell draws them
MOS_DIFFUSION_UM = 0.34
MOS_VGS_START, MOS_VGS_STOP, MOS_VGS_STEP = 0.2, 1.5, 0.01

NPN_EMITTERS = 10
NPN_VCE = 0.7
NPN_VBE_START, NPN_VBE_STOP, NPN_VBE_STEP = 0.5, 0.9, 0.001
NPN_IC_START, NPN_IC_STOP, NPN_IC_POINTS = 1e-6, 3e-3, 71

# Noise optimum of the input transistor
BIAS_IC = 457e-6
AMPLIFIER_CAPACITANCE = 1.0e-12
DETECTOR_CAPACITANCE = 13e-12
PEAKING_TIME = 24e-9

SIMULATION_TIMEOUT_S = 120


class TablesError(RuntimeError):
    pass


# Kit and simulator

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TablesError("PDK_ROOT is not set")
    ngspice_dir = Path(root) / KIT / "libs.tech" / "ngspice"
    models = ngspice_dir / "models"
    for library in ("cornerMOShv.lib", "cornerHBT.lib"):
        if not (models / library).is_file():
            raise TablesError(f"{models / library} not found (PDK_ROOT={root})")
    if shutil.which("ngspice") is None:
        raise TablesError("ngspice not found on PATH")
    return Path(root), ngspice_dir


def write_startup(outdir, root, ngspice_dir):
    """Start-up file with the kit's OSDI models and one thread, in OUTDIR."""
    kit_startup = ngspice_dir / ".spiceinit"
    if not kit_startup.is_file():
        raise TablesError(f"{kit_startup} not found")

    lines = ["set num_threads=1"]
    for line in kit_startup.read_text().splitlines():
        fields = line.split(None, 1)
        if len(fields) != 2 or fields[0] != "osdi":
            continue
        library = fields[1].strip().strip("'\"").replace("$PDK_ROOT", str(root)).replace("$PDK", KIT)
        if not Path(library).is_file():
            raise TablesError(f"OSDI library {library} not found")
        lines.append(f"osdi '{library}'")
    if len(lines) == 1:
        raise TablesError(f"no osdi lines in {kit_startup}")

    (outdir / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(outdir, name, deck, data_files):
    deck_path = outdir / f"{name}.sp"
    log_path = outdir / f"{name}.log"
    deck_path.write_text(deck)
    for data in data_files:
        (outdir / data).unlink(missing_ok=True)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(outdir))
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=outdir, env=environment,
                                capture_output=True, text=True, timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TablesError(f"ngspice {deck_path} ran over {SIMULATION_TIMEOUT_S} s") from None
    log_path.write_text(result.stdout + result.stderr)

    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() or "too small" in line.lower()]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise TablesError(f"ngspice {deck_path} failed: {detail} (log {log_path})")
    for data in data_files:
        if not (outdir / data).is_file():
            raise TablesError(f"ngspice {deck_path} wrote no {data} (log {log_path})")


def read_wrdata(path, columns, rows):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        values = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TablesError(f"{path}: {error}") from None
    if values.shape != (rows, columns):
        raise TablesError(f"{path}: expected {rows} rows of {columns} columns, found {values.shape}")
    if not np.all(np.isfinite(values)):
        raise TablesError(f"{path}: values are not finite")
    return values.T


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


# MOS

def mos_deck(models):
    length_count = len(MOS_LENGTHS_UM)
    area = MOS_WIDTH_UM * MOS_DIFFUSION_UM
    perimeter = 2.0 * (MOS_WIDTH_UM + MOS_DIFFUSION_UM)
    junctions = f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u"
    lines = [
        "gm/ID of sg13_hv_nmos and sg13_hv_pmos",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".temp {TEMPERATURE_C:g}",
        "",
        "* NMOS, source and bulk at ground",
        f"vgn gn 0 {MOS_VGS_START}",
    ]
    for index, length in enumerate(MOS_LENGTHS_UM, start=1):
        lines += [f"vdn{index} dn{index} 0 {MOS_VDS}",
                  f"xn{index} dn{index} gn 0 0 sg13_hv_nmos w={MOS_WIDTH_UM:g}u l={length:g}u ng=1 {junctions}"]

    lines += ["", "* PMOS, source and bulk at ground", f"vgp gp 0 {-MOS_VGS_START}"]
    for index, length in enumerate(MOS_LENGTHS_UM, start=1):
        lines += [f"vdp{index} dp{index} 0 {-MOS_VDS}",
                  f"xp{index} dp{index} gp 0 0 sg13_hv_pmos w={MOS_WIDTH_UM:g}u l={length:g}u ng=1 {junctions}"]

    def vectors(kind, source_prefix, instance_prefix):
        names = []
        for index in range(1, length_count + 1):
            device = f"@n.{instance_prefix}{index}.nsg13_hv_{kind}"
            names += [f"i({source_prefix}{index})", f"{device}[gm]", f"{device}[gds]", f"{device}[vth]"]
        return " ".join(names)

    nmos_vectors = vectors("nmos", "vdn", "xn")
    pmos_vectors = vectors("pmos", "vdp", "xp")
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {nmos_vectors} {pmos_vectors}",
        f"dc vgn {MOS_VGS_START} {MOS_VGS_STOP} {MOS_VGS_STEP}",
        f"wrdata nmos_sweep.dat {nmos_vectors}",
        f"dc vgp {-MOS_VGS_START} {-MOS_VGS_STOP} {-MOS_VGS_STEP}",
        f"wrdata pmos_sweep.dat {pmos_vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mos_table(path, kind):
    rows = sweep_points(MOS_VGS_START, MOS_VGS_STOP, MOS_VGS_STEP)
    values = read_wrdata(path, 1 + 4 * len(MOS_LENGTHS_UM), rows)
    gate = np.abs(values[0])

    table = []
    for index, length in enumerate(MOS_LENGTHS_UM):
        current, gm, gds, threshold = values[1 + 4 * index: 5 + 4 * index]
        # ngspice reports current into the drain source: negative for NMOS
        drain = -current if kind == "nmos" else current
        if np.any(drain <= 0.0):
            raise TablesError(f"{path}: {kind} L={length}u has a drain current of the wrong sign")
        for point in range(rows):
            table.append({
                "l_um": length,
                "vgs_v" if kind == "nmos" else "vsg_v": gate[point],
                "vov_v": gate[point] - abs(threshold[point]),
                "id_a": drain[point],
                "id_per_w_a_um": drain[point] / MOS_WIDTH_UM,
                "gm_s": abs(gm[point]),
                "gds_s": abs(gds[point]),
                "gm_over_id_per_v": abs(gm[point]) / drain[point],
                "gm_over_gds": abs(gm[point]) / abs(gds[point]),
            })
    return table


# npn13G2

def npn_deck(models):
    device = "@q.xq.qnpn13g2"
    vectors = f"i(vc) i(vb) {device}[gm]"
    return "\n".join([
        "gm/Ic and beta of npn13G2",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".temp {TEMPERATURE_C:g}",
        "",
        f"vb b 0 {NPN_VBE_START}",
        f"vc c 0 {NPN_VCE}",
        f"xq c b 0 0 npn13G2 Nx={NPN_EMITTERS}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"dc vb {NPN_VBE_START} {NPN_VBE_STOP} {NPN_VBE_STEP}",
        f"wrdata npn_sweep.dat {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


class NpnSweep:
    def __init__(self, path):
        rows = sweep_points(NPN_VBE_START, NPN_VBE_STOP, NPN_VBE_STEP)
        base_voltage, collector, base, intrinsic_gm = read_wrdata(path, 4, rows)
        self.vbe = base_voltage
        self.ic = -collector
        self.ib = -base
        if np.any(self.ic <= 0.0) or np.any(self.ib <= 0.0) or np.any(np.diff(self.ic) <= 0.0):
            raise TablesError(f"{path}: collector or base current is not positive and rising")
        if self.ic[0] > NPN_IC_START or self.ic[-1] < NPN_IC_STOP:
            raise TablesError(f"{path}: Vbe sweep gives {self.ic[0]:.3g} to {self.ic[-1]:.3g} A, "
                              f"short of {NPN_IC_START:g} to {NPN_IC_STOP:g} A")
        self.log_ic = np.log(self.ic)
        self.beta = self.ic / self.ib
        # terminal gm includes the drop on the base and emitter resistances
        self.terminal_gm = np.gradient(self.ic, self.vbe)
        self.intrinsic_gm = intrinsic_gm

    def at(self, ic, values):
        if not NPN_IC_START <= ic <= NPN_IC_STOP * (1 + 1e-9):
            raise TablesError(f"Ic = {ic:.4g} A is outside the table")
        return float(np.interp(math.log(ic), self.log_ic, values))

    def table(self):
        rows = []
        for ic in np.geomspace(NPN_IC_START, NPN_IC_STOP, NPN_IC_POINTS):
            gm = self.at(ic, self.terminal_gm)
            rows.append({
                "ic_a": ic,
                "vbe_v": self.at(ic, self.vbe),
                "ib_a": ic / self.at(ic, self.beta),
                "beta": self.at(ic, self.beta),
                "gm_s": gm,
                "gm_over_ic_per_v": gm / ic,
                "intrinsic_gm_over_ic_per_v": self.at(ic, self.intrinsic_gm) / ic,
            })
        return rows


def optimum_current(sweep):
    """Ic,opt = (kT/q)(Ca+Cd)sqrt(beta)/Tp with beta taken at Ic,opt itself."""
    thermal_voltage = BOLTZMANN_OVER_CHARGE * (TEMPERATURE_C + 273.15)
    capacitance = AMPLIFIER_CAPACITANCE + DETECTOR_CAPACITANCE

    current = BIAS_IC
    for _ in range(50):
        beta = sweep.at(current, sweep.beta)
        updated = thermal_voltage * capacitance * math.sqrt(beta) / PEAKING_TIME
        if abs(updated - current) < 1e-6 * current:
            return updated, sweep.at(updated, sweep.beta)
        current = updated
    raise TablesError("Ic,opt iteration did not settle")


# Output

def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def plot_mos(path, rows, title):
    figure, axes = plots.new_figure((6, 4), 100)
    for length in MOS_LENGTHS_UM:
        selected = [row for row in rows if row["l_um"] == length]
        axes.semilogx([row["id_per_w_a_um"] * 1e6 for row in selected],
                      [row["gm_over_id_per_v"] for row in selected], label=f"L = {length:g} um")
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    plots.save_figure(figure, path)


def plot_npn(path, rows, title):
    figure, axes = plots.new_figure((6, 4), 100)
    current = [row["ic_a"] * 1e6 for row in rows]
    axes.semilogx(current, [row["gm_over_ic_per_v"] for row in rows], color="tab:blue", label="gm/Ic")
    axes.set_xlabel("Ic (uA)")
    axes.set_ylabel("gm/Ic (1/V)", color="tab:blue")
    axes.grid(True, which="both", alpha=0.3)
    beta_axes = axes.twinx()
    beta_axes.semilogx(current, [row["beta"] for row in rows], color="tab:red", label="beta")
    beta_axes.set_ylabel("beta", color="tab:red")
    axes.set_title(title, fontsize=10)
    plots.save_figure(figure, path)


def build(outdir, pngdir):
    root, ngspice_dir = kit_paths()
    outdir.mkdir(parents=True, exist_ok=True)
    pngdir.mkdir(parents=True, exist_ok=True)
    write_startup(outdir, root, ngspice_dir)
    models = ngspice_dir / "models"

    # two ngspice runs side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_ngspice, outdir, "mos_sweep", mos_deck(models),
                            ["nmos_sweep.dat", "pmos_sweep.dat"]),
                pool.submit(run_ngspice, outdir, "npn_sweep", npn_deck(models), ["npn_sweep.dat"])]
        for run in runs:
            run.result()

    corner = f"tt, {TEMPERATURE_C:g} C"
    for kind in ("nmos", "pmos"):
        rows = mos_table(outdir / f"{kind}_sweep.dat", kind)
        stem = f"sg13_hv_{kind}_gm_id"
        write_csv(outdir / f"{stem}.csv", rows)
        plot_mos(pngdir / f"{stem}.png", rows,
                 f"sg13_hv_{kind}, W = {MOS_WIDTH_UM:g} um, |Vds| = {MOS_VDS:g} V, {corner}")

    sweep = NpnSweep(outdir / "npn_sweep.dat")
    rows = sweep.table()
    write_csv(outdir / "npn13G2_gm_ic.csv", rows)
    plot_npn(pngdir / "npn13G2_gm_ic.png", rows, f"npn13G2 Nx = {NPN_EMITTERS}, Vce = {NPN_VCE:g} V, {corner}")

    beta_at_bias = sweep.at(BIAS_IC, sweep.beta)
    ic_opt, beta_at_opt = optimum_current(sweep)
    figures = {
        "beta_at_bias": beta_at_bias,
        "bias_ic_ua": BIAS_IC * 1e6,
        "ic_opt_ua": ic_opt * 1e6,
        "beta_at_opt": beta_at_opt,
        "ca_pf": AMPLIFIER_CAPACITANCE * 1e12,
        "cd_pf": DETECTOR_CAPACITANCE * 1e12,
        "tp_ns": PEAKING_TIME * 1e9,
        "temperature_c": TEMPERATURE_C,
    }
    with (outdir / "ic_opt.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        for name, value in figures.items():
            writer.writerow([name, f"{value:.6g}"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thump.tables",
                                     description="gm/ID and gm/Ic tables from ngspice at tt, 27 C.")
    parser.add_argument("outdir", type=Path, help="CSV tables, decks, logs and the ngspice start-up file")
    parser.add_argument("pngdir", type=Path, help="plots")
    arguments = parser.parse_args(argv)

    try:
        figures = build(arguments.outdir.resolve(), arguments.pngdir.resolve())
    except TablesError as error:
        print(f"thump.tables: error: {error}", file=sys.stderr)
        return 1

    print(f"beta_at_bias = {figures['beta_at_bias']:.1f}")
    print(f"ic_opt_ua = {figures['ic_opt_ua']:.1f}")
    print(f"beta_at_opt = {figures['beta_at_opt']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
