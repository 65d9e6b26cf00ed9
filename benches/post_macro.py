import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import macro_checks, waves  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.measure import MeasureError  # noqa: E402
from lm.patterns import MACRO, ROWS  # noqa: E402

MATCHES = [f"v(match_{row})" for row in range(ROWS)]
MATCHLINES = [f"v(xdut.ml_{row})" for row in range(ROWS)]
BRANCH = ("i(vsense)", "vsense#branch")
VECTORS = ["v(search)", "v(valid)", "v(vdd)", BRANCH, "v(vref)", "v(xdut.sclk)", "v(xdut.vddv)",
           "v(xdut.rsl)", "v(xdut.xsc.det)"] + MATCHES + MATCHLINES


class InputError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise InputError(f"{name} is not set")
    return value


def supply_volts():
    text = setting("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise InputError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not vdd > 0:
        raise InputError(f"SIGNOFF_VDD {vdd} V is not positive")
    return vdd


def figures(folder, vdd):
    time, column = waves.read_waves(folder / "waves.txt", VECTORS)
    stored = waves.read_values(folder / "storage.txt")
    seconds = waves.read_transient_seconds(folder / "run.log")
    matches = [column[name] for name in MATCHES]
    matchlines = [column[name] for name in MATCHLINES]
    vddv, sclk = column["v(xdut.vddv)"], column["v(xdut.sclk)"]
    rises = macro_checks.search_rises(time, column["v(search)"], vdd, MACRO)

    # FIGURES
    # Each figure is computed on its own so that one failure does not hide the
    # others. The script still exits non-zero at the end.
    def errors():
        flag_errors, checked = macro_checks.flag_errors(time, column["v(valid)"], matches, vdd, MACRO, rises)
        stored_errors = macro_checks.storage_errors(stored, vdd, MACRO.entries_at(MACRO.stop_ns))
        return [("errors", flag_errors + stored_errors), ("flags_checked", checked)]

    def margin():
        worst, hit, near = macro_checks.ml_margin(time, matchlines, sclk, vddv, MACRO, rises)
        return [("ml_margin_mv", worst * 1e3), ("ml_match_min_v", hit), ("ml_miss_max_v", near)]

    steps = [
        errors,
        lambda: [("t_search_ns", macro_checks.search_time(time, column["v(valid)"], vdd, rises) / NS)],
        lambda: [("flag_lead_ns", macro_checks.flag_lead(time, column["v(valid)"], matches, vdd, rises) / NS)],
        margin,
        lambda: [("vref_dip_mv", macro_checks.vref_dip(time, column["v(vref)"], sclk, vddv, rises) * 1e3)],
        lambda: [("replica_skew_pct", macro_checks.replica_skew(time, column["v(xdut.rsl)"], column["v(xdut.xsc.det)"],
                                                                vddv, rises, MACRO.notes["replica_pairs"]))],
        lambda: [("e_search_pj", macro_checks.search_energy(time, column["v(vdd)"], column[BRANCH[0]], MACRO) * 1e12)],
        lambda: [("cpu_s_per_ns", macro_checks.cpu_per_ns(seconds, time))],
    ]
    results, failures = [], []
    for step in steps:
        try:
            results += step()
        except MeasureError as error:
            failures.append(str(error))
    return results, failures


def main():
    try:
        results, failures = figures(Path(setting("SIGNOFF_DIR")), supply_volts())
    except (InputError, waves.WaveFileError, MeasureError) as error:
        print(f"post_macro: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for failure in failures:
        print(f"post_macro: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
