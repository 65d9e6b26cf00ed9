import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

try:
    from . import lookup
except ImportError:
    import lookup

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RUNS = ROOT / "build" / "sizing" / "run"
KIT = "ihp-sg13g2"


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    vdd: float
    temp: float

    def describe(self):
        return f"{self.name} ({self.library}, {self.vdd:.2f} V, {self.temp:g} C)"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25),
    "slow_hot": Corner("slow_hot", "mos_ss", 1.08, 105),
    "slow_cold": Corner("slow_cold", "mos_ss", 1.08, -40),
    "fast_hot": Corner("fast_hot", "mos_ff", 1.32, 105),
}
GMID_CORNERS = ("typ", "slow_hot", "slow_cold")
LEAKAGE_CORNERS = ("typ", "slow_hot", "slow_cold", "fast_hot")
INVERTER_CORNERS = ("typ", "slow_hot", "slow_cold")

# GRIDS
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
GMID_WIDTH = 1.0
VGS_STEP = 0.01
VTH_CURRENT = 100e-9  # A per square, times W/L
LEAKAGE_WIDTHS = (0.15, 0.3, 1.0)
LEAKAGE_LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5)
FANOUTS = (1, 2, 4, 8, 16)
EXTENSION = 0.34  # um of diffusion beyond the gate
INVERTER_NMOS = (0.5, 0.13)
INVERTER_PMOS = (1.0, 0.13)
CHECK_TOLERANCE = 0.01
RUN_LIMIT = 600  # s, a hung ngspice fails the build
SETTLED = 0.05  # of vdd, a waveform edge must start and end this close to its rail

# COMPARISON TOLERANCES
RTOL = 1e-3
ATOL = {"i_drain_a": 1e-21, "i_source_a": 1e-21, "i_bulk_a": 1e-21, "i_gate_a": 1e-21}


class SizingError(RuntimeError):
    pass


def sign(device):
    return 1.0 if device.endswith("nmos") else -1.0


def mos(name, drain, gate, source, bulk, device, w_um, l_um):
    area = w_um * EXTENSION
    perimeter = 2 * (w_um + EXTENSION)
    return (f"x{name} {drain} {gate} {source} {bulk} {device} w={w_um:g}u l={l_um:g}u "
            f"as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u")


def op_vector(instance, device, parameter):
    return f"@n.x{instance}.n{device}[{parameter}]"


def gmid_vectors(device, count):
    vectors = []
    for k in range(count):
        vectors.append(f"i(vd{k})")
        vectors += [op_vector(f"m{k}", device, p) for p in ("gm", "gds", "cgg", "cgsol", "cgdol")]
    return vectors


def check_vectors(device):
    return ["i(vdx)", "i(vgx)"] + [op_vector("check", device, p) for p in ("gm", "gds", "cgg", "cgsol", "cgdol")]


def leakage_vectors():
    vectors = []
    for i in range(len(LEAKAGE_WIDTHS)):
        for j in range(len(LEAKAGE_LENGTHS)):
            vectors += [f"i(vl{t}{i}{j})" for t in "dsbg"]
    return vectors


def header(corner):
    return [
        f".lib cornerMOSlv.lib {corner.library}",
        f".temp {corner.temp:g}",
        f"vsup vdd 0 {corner.vdd:g}",
    ]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=10", *lines, ".endc", ".end"]


# DEVICE DECK
def device_deck(corner_name, device, lengths=LENGTHS, sweep=None, leakage=True, check=True):
    corner = CORNERS[corner_name]
    vdd = corner.vdd
    # The default tolerances leave picoampere drain currents of the sweep up to 6 % off and
    # put 0.5 % of error into a 1 mV finite difference. abstol=1e-16 no longer converges.
    lines = [f"sizing {device} {corner_name}", *header(corner), ".option reltol=1e-6 abstol=1e-15"]
    saves = []
    analyses = []

    # GM/ID SWEEP
    if lengths:
        start, stop, step = sweep or (0.0, vdd, VGS_STEP)
        # PMOS bias is referred to vdd so that the swept value is |VGS| for both devices.
        rail = "0" if sign(device) > 0 else "vdd"
        lines.append("vg g 0 0" if sign(device) > 0 else "vg vdd g 0")
        for k, length in enumerate(lengths):
            lines.append(f"vd{k} d{k} 0 {vdd / 2:g}")
            lines.append(mos(f"m{k}", f"d{k}", "g", rail, rail, device, GMID_WIDTH, length))
        vectors = gmid_vectors(device, len(lengths))
        saves += vectors
        # The stop value is padded by a quarter step so that rounding never drops the last point.
        analyses += [f"dc vg {start:.6g} {stop + step / 4:.6g} {step:.6g}", f"wrdata gmid.txt {' '.join(vectors)}"]

    # OPERATING POINT CHECK
    if check:
        rail = "0" if sign(device) > 0 else "vdd"
        if sign(device) > 0:
            lines += [f"vgx gx 0 dc {vdd / 2:g} ac 1", f"vdx dx 0 {vdd / 2:g}"]
        else:
            lines += [f"vgx vdd gx dc {vdd / 2:g} ac 1", f"vdx dx 0 {vdd / 2:g}"]
        lines.append(mos("check", "dx", "gx", rail, rail, device, GMID_WIDTH, LENGTHS[0]))
        vectors = check_vectors(device)
        saves += vectors
        half = vdd / 2
        analyses += [
            f"dc vgx {half - 0.001:.6g} {half + 0.0015:.6g} 0.001", f"wrdata check_gm.txt {' '.join(vectors)}",
            f"dc vdx {half - 0.001:.6g} {half + 0.0015:.6g} 0.001", f"wrdata check_gds.txt {' '.join(vectors)}",
            "ac lin 1 1e6 1e6", "wrdata check_ac.txt i(vgx)",
        ]

    # LEAKAGE
    if leakage:
        for i, width in enumerate(LEAKAGE_WIDTHS):
            for j, length in enumerate(LEAKAGE_LENGTHS):
                tag = f"{i}{j}"
                on, off = (vdd, 0.0) if sign(device) > 0 else (0.0, vdd)
                # Every terminal has its own source so that each current is read apart.
                lines += [f"vld{tag} ld{tag} 0 {on:g}", f"vlg{tag} lg{tag} 0 {off:g}",
                          f"vls{tag} ls{tag} 0 {off:g}", f"vlb{tag} lb{tag} 0 {off:g}"]
                lines.append(mos(f"l{tag}", f"ld{tag}", f"lg{tag}", f"ls{tag}", f"lb{tag}", device, width, length))
        vectors = leakage_vectors()
        saves += vectors
        analyses = ["op", f"wrdata leakage.txt {' '.join(vectors)}"] + analyses

    lines.append(".save " + " ".join(saves))
    return "\n".join(lines + control(analyses)) + "\n"


# INVERTER DECK
def inverter_deck(corner_name, fanouts=FANOUTS):
    corner = CORNERS[corner_name]
    vdd = corner.vdd
    lines = [f"sizing inverter {corner_name}", *header(corner), ".option method=gear reltol=1e-4",
             ".subckt sizing_inverter in out vdd vss",
             mos("n", "out", "in", "vss", "vss", "sg13_lv_nmos", *INVERTER_NMOS),
             mos("p", "out", "in", "vdd", "vdd", "sg13_lv_pmos", *INVERTER_PMOS),
             ".ends"]
    vectors = []
    for n in fanouts:
        lines += [f"vin{n} src{n} 0 pwl(0 0 0.3n 0 0.4n {vdd:g} 2.0n {vdd:g} 2.1n 0)",
                  f"rin{n} src{n} pre{n} 50",
                  f"xpre{n} pre{n} drv{n} vdd 0 sizing_inverter",
                  f"xdrv{n} drv{n} in{n} vdd 0 sizing_inverter",
                  f"xdut{n} in{n} out{n} vdd 0 sizing_inverter"]
        lines += [f"xload{n}_{k} out{n} load{n}_{k} vdd 0 sizing_inverter" for k in range(n)]
        vectors += [f"v(in{n})", f"v(out{n})"]
    lines.append(".save " + " ".join(vectors))
    analyses = ["tran 1p 4n 0 1p", f"wrdata inverter.txt {' '.join(vectors)}"]
    return "\n".join(lines + control(analyses)) + "\n"


# RUNNING
FAILURE = re.compile(r"error|abort|too small|singular|cannot|can't|no such|fatal|not found", re.IGNORECASE)


def spice_environment():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SizingError(f"PDK_ROOT must point at a folder holding {KIT}")
    return {**os.environ, "PDK_ROOT": root, "PDK": KIT}


def run(folder, deck):
    environment = spice_environment()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SizingError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(environment["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "deck.cir").write_text(deck)
    try:
        result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{folder}: ngspice ran past {RUN_LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SizingError(f"{folder}: ngspice exited with {result.returncode}")
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise SizingError(f"{folder}: ngspice reported: {bad[0].strip()}")
    return folder


def read_wrdata(path, vectors, rows=None):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise SizingError(f"{path}: empty")
    names = lines[0].split()
    if names[1:] != list(vectors):
        raise SizingError(f"{path}: columns {names[1:]} are not {list(vectors)}")
    try:
        data = np.array([[float(cell) for cell in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SizingError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: garbled data")
    if rows is not None and len(data) != rows:
        raise SizingError(f"{path}: {len(data)} rows, expected {rows}")
    return data


# MEASUREMENTS
def threshold(vgs, current, target):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise SizingError("drain current must be positive to find the threshold")
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise SizingError(f"drain current does not cross {target:.3g} A inside the sweep")
    k = above[0]
    low, high = math.log(current[k - 1]), math.log(current[k])
    return float(vgs[k - 1] + (math.log(target) - low) / (high - low) * (vgs[k] - vgs[k - 1]))


def crossings(time, wave, level):
    above = np.asarray(wave) >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in changes:
        t0, t1 = time[k], time[k + 1]
        v0, v1 = wave[k], wave[k + 1]
        found.append((float(t0 + (level - v0) / (v1 - v0) * (t1 - t0)), bool(above[k + 1])))
    return found


def single_edge(time, wave, level, rising, what):
    found = [t for t, up in crossings(time, wave, level) if up == rising]
    if len(found) != 1:
        raise SizingError(f"{what}: {len(found)} {'rising' if rising else 'falling'} crossings of {level:.3g} V, expected 1")
    return found[0]


def level_at(time, wave, when):
    return float(np.interp(when, time, wave))


def edges(time, vin, vout, vdd):
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd

    in_rise = single_edge(time, vin, half, True, "input")
    in_fall = single_edge(time, vin, half, False, "input")
    out_fall = single_edge(time, vout, half, False, "output")
    out_rise = single_edge(time, vout, half, True, "output")
    if not in_rise < out_fall < in_fall < out_rise:
        raise SizingError("output edges do not follow the input edges of an inverter")

    # The output must sit at its rail when the input leaves its own.
    in_leaves_low = single_edge(time, vin, SETTLED * vdd, True, "input")
    in_leaves_high = single_edge(time, vin, (1 - SETTLED) * vdd, False, "input")
    for when, rail in ((in_leaves_low, vdd), (in_leaves_high, 0.0), (time[-1], vdd)):
        if abs(level_at(time, vout, when) - rail) > SETTLED * vdd:
            raise SizingError(f"output has not settled at {when:.4g} s")

    fall = single_edge(time, vout, low, False, "output") - single_edge(time, vout, high, False, "output")
    rise = single_edge(time, vout, high, True, "output") - single_edge(time, vout, low, True, "output")
    return {"tphl_s": out_fall - in_rise, "tplh_s": out_rise - in_fall, "tfall_s": fall, "trise_s": rise}


# TABLE ROWS
def gmid_rows(folder, corner_name, device, lengths=LENGTHS, sweep=None):
    vdd = CORNERS[corner_name].vdd
    start, stop, step = sweep or (0.0, vdd, VGS_STEP)
    points = int(round((stop - start) / step)) + 1
    data = read_wrdata(Path(folder) / "gmid.txt", gmid_vectors(device, len(lengths)), rows=points)
    vgs = data[:, 0]
    if not np.allclose(vgs, start + step * np.arange(points), atol=1e-6):
        raise SizingError(f"{folder}: sweep points are off the {step:g} V grid")

    rows = []
    for k, length in enumerate(lengths):
        current, gm, gds, cgg, cgsol, cgdol = data[:, 1 + 6 * k: 7 + 6 * k].T
        drain = -sign(device) * current
        # Near VGS = 0 a long cold device carries mostly junction and gate current, and gm
        # can dip below zero there. Signs are therefore judged at the top of the sweep.
        if np.any(drain <= 0) or gm[-1] <= 0 or gds[-1] <= 0:
            raise SizingError(f"{folder}: L = {length} um has a current or conductance of the wrong sign")
        gate = cgg + cgsol + cgdol  # the model's cgg leaves out both overlaps
        vth = threshold(vgs, drain, VTH_CURRENT * GMID_WIDTH / length) if sweep is None else None
        for n in range(points):
            rows.append({
                "device": device, "corner": corner_name, "L_um": length, "vgs": round(vgs[n], 6),
                "id_per_w": drain[n] / GMID_WIDTH, "gm_id": gm[n] / drain[n], "gm_gds": gm[n] / gds[n],
                "ft_hz": gm[n] / (2 * math.pi * gate[n]), "cgg_per_w": gate[n] / GMID_WIDTH, "vth_v": vth,
            })
    return rows


def check_operating_point(folder, corner_name, device):
    vectors = check_vectors(device)
    folder = Path(folder)
    swept_gate = read_wrdata(folder / "check_gm.txt", vectors, rows=3)
    swept_drain = read_wrdata(folder / "check_gds.txt", vectors, rows=3)
    ac = read_wrdata(folder / "check_ac.txt", ["i(vgx)", "i(vgx)"], rows=1)

    gm, gds, cgg, cgsol, cgdol = swept_gate[1, 3:]
    gm_step = (swept_gate[2, 1] - swept_gate[0, 1]) / (swept_gate[2, 0] - swept_gate[0, 0])
    gds_step = (swept_drain[2, 1] - swept_drain[0, 1]) / (swept_drain[2, 0] - swept_drain[0, 0])
    gate_ac = abs(ac[0, 2]) / (2 * math.pi * ac[0, 0])
    figures = {
        "gm": (gm, abs(gm_step)),
        "gds": (gds, abs(gds_step)),
        "cgg": (cgg + cgsol + cgdol, gate_ac),
    }
    report = []
    for name, (model, numeric) in figures.items():
        error = abs(model / numeric - 1)
        report.append(f"{corner_name} {device} {name}: operating point {model:.5g}, numeric {numeric:.5g} ({100 * error:.2f} %)")
        if error > CHECK_TOLERANCE:
            raise SizingError(report[-1] + f" exceeds {100 * CHECK_TOLERANCE:g} %")
    return report


def leakage_rows(folder, corner_name, device):
    data = read_wrdata(Path(folder) / "leakage.txt", leakage_vectors(), rows=1)[0, 1:]
    rows = []
    for i, width in enumerate(LEAKAGE_WIDTHS):
        for j, length in enumerate(LEAKAGE_LENGTHS):
            k = 4 * (i * len(LEAKAGE_LENGTHS) + j)
            # ngspice counts source current from + through the source, so a terminal's
            # own current is the negative of its source's.
            drain, source, bulk, gate = -data[k: k + 4]
            rows.append({"device": device, "corner": corner_name, "W_um": width, "L_um": length,
                         "i_drain_a": drain, "i_source_a": source, "i_bulk_a": bulk, "i_gate_a": gate})
    return rows


def inverter_rows(folder, corner_name, fanouts=FANOUTS):
    vdd = CORNERS[corner_name].vdd
    vectors = []
    for n in fanouts:
        vectors += [f"v(in{n})", f"v(out{n})"]
    data = read_wrdata(Path(folder) / "inverter.txt", vectors)
    if len(data) < 1000:
        raise SizingError(f"{folder}: only {len(data)} time points")
    rows = []
    for k, n in enumerate(fanouts):
        figures = edges(data[:, 0], data[:, 1 + 2 * k], data[:, 2 + 2 * k], vdd)
        rows.append({"corner": corner_name, "fanout": n, **figures,
                     "tpd_s": (figures["tphl_s"] + figures["tplh_s"]) / 2,
                     "slew_s": (figures["tfall_s"] + figures["trise_s"]) / 2})
    return rows


# WRITING AND COMPARING
def write_csv(path, kind, rows, corners):
    columns = lookup.SCHEMAS[kind].columns
    settings = ", ".join(CORNERS[name].describe() for name in corners)
    lines = [f"# generated by sizing/tables.py from ngspice runs of {KIT} cornerMOSlv.lib at {settings}",
             ",".join(columns)]
    for row in rows:
        cells = []
        for name in columns:
            value = row[name]
            cells.append(value if isinstance(value, str) else f"{value:.7g}")
        lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def compare(kind, built, committed):
    new = lookup.load(built, kind)
    old = lookup.load(committed, kind)
    schema = lookup.SCHEMAS[kind]

    def index(table):
        keys = zip(*(table[name].tolist() for name in schema.keys))
        return {key: n for n, key in enumerate(keys)}

    new_rows, old_rows = index(new), index(old)
    problems = []
    if set(new_rows) != set(old_rows):
        problems.append(f"{kind}: {len(set(new_rows) ^ set(old_rows))} rows are in one table only")
    shared = sorted(set(new_rows) & set(old_rows), key=str)
    for name in schema.numbers:
        a = np.array([new[name][new_rows[key]] for key in shared])
        b = np.array([old[name][old_rows[key]] for key in shared])
        bad = ~np.isclose(a, b, rtol=RTOL, atol=ATOL.get(name, 0.0))
        if bad.any():
            worst = int(np.argmax(np.abs(a - b) / np.maximum(np.abs(b), 1e-300)))
            problems.append(f"{kind}: {name} differs in {int(bad.sum())} rows, worst at {shared[worst]} "
                            f"({a[worst]:.6g} against {b[worst]:.6g})")
    return problems


# BUILD
def build(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = []
    for corner in LEAKAGE_CORNERS:
        for device in DEVICES:
            gmid = corner in GMID_CORNERS
            deck = device_deck(corner, device, lengths=LENGTHS if gmid else (), check=gmid)
            jobs.append((RUNS / f"{corner}_{device}", deck))
    for corner in INVERTER_CORNERS:
        jobs.append((RUNS / f"{corner}_inverter", inverter_deck(corner)))

    # Two ngspice processes at a time, one thread each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda job: run(*job), jobs))

    gmid, leakage, inverter, report = [], [], [], []
    for corner in LEAKAGE_CORNERS:
        for device in DEVICES:
            folder = RUNS / f"{corner}_{device}"
            if corner in GMID_CORNERS:
                gmid += gmid_rows(folder, corner, device)
                report += check_operating_point(folder, corner, device)
            leakage += leakage_rows(folder, corner, device)
    for corner in INVERTER_CORNERS:
        inverter += inverter_rows(RUNS / f"{corner}_inverter", corner)

    write_csv(out / lookup.FILES["gmid"], "gmid", gmid, GMID_CORNERS)
    write_csv(out / lookup.FILES["leakage"], "leakage", leakage, LEAKAGE_CORNERS)
    write_csv(out / lookup.FILES["inverter"], "inverter", inverter, INVERTER_CORNERS)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the sizing tables from ngspice sweeps.")
    parser.add_argument("--out", default=str(HERE), help="folder for the CSV tables")
    parser.add_argument("--compare", help="folder of committed tables to compare the new ones with")
    options = parser.parse_args(argv)

    try:
        for line in build(options.out):
            print(line)
        if options.compare:
            problems = []
            for kind, name in lookup.FILES.items():
                problems += compare(kind, Path(options.out) / name, Path(options.compare) / name)
            for line in problems:
                print(line)
            if problems:
                return 1
            print(f"tables in {options.out} match {options.compare}")
    except (SizingError, lookup.TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
