import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import macro_checks, measure, post  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.patterns import SEARCH  # noqa: E402
from lm.post import BRANCH, DONES, MATCHES, MATCHLINES, REFERENCES  # noqa: E402

PATH = [("search", "v(search)", "vdd", "rise"), ("go_set", "v(xdut.go_set)", "vdd", "rise"),
        ("go", "v(xdut.go)", "vddv", "rise"), ("sl", "v(xdut.rsl)", "vddv", "rise"),
        ("ml", "v(xdut.rml)", "vddv", "fall"), ("trip", "v(xdut.xsc.det)", "vddv", "rise"),
        ("sclk", "v(xdut.sclk)", "vddv", "rise"), ("valid", "v(valid)", "vdd", "rise")]
VECTORS = (["v(search)", "v(valid)", BRANCH, "v(xdut.sclk)", "v(xdut.vddv)", "v(xdut.go)", "v(xdut.go_set)",
            "v(xdut.rsl)", "v(xdut.rml)", "v(xdut.xsc.det)"] + MATCHES + MATCHLINES + REFERENCES + DONES)


def figures(folder, vdd):
    time, column, stored, seconds = post.read_run(folder, VECTORS)
    matches = [column[name] for name in MATCHES]
    matchlines = [column[name] for name in MATCHLINES]
    references = [column[name] for name in REFERENCES]
    dones = [column[name] for name in DONES]
    valid, vddv, sclk = column["v(valid)"], column["v(xdut.vddv)"], column["v(xdut.sclk)"]
    rises = macro_checks.search_rises(time, column["v(search)"], vdd, SEARCH)

    # FIGURES
    def errors():
        flag_errors, checked = macro_checks.flag_errors(time, valid, matches, vdd, SEARCH, rises)
        stored_errors = macro_checks.storage_errors(stored, vdd, SEARCH.entries_at(SEARCH.stop_ns))
        return [("errors", flag_errors + stored_errors), ("flags_checked", checked)]

    def sides():
        match_side, miss_side = macro_checks.sense_sides(time, matchlines[:16], references[:16], sclk, vddv, SEARCH,
                                                         rises)
        return [("match_side_mv", match_side * 1e3), ("miss_side_mv", miss_side * 1e3)]

    def segments():
        # the breakdown of the slowest search; the ml segment ends at half the gated rail
        delays = [valid_rise - rise for valid_rise, rise in zip(macro_checks._valid_rises(time, valid, vdd, rises), rises)]
        slowest = delays.index(max(delays))
        rail = measure.value_at(time, vddv, rises[slowest])
        stages = [(name, column[vector], (vdd if supply == "vdd" else rail) / 2, edge)
                  for name, vector, supply, edge in PATH]
        found = macro_checks.path_segments(time, stages, rises, slowest)
        return [("slowest_search", slowest)] + [(f"seg_{name}_ns", delay / NS) for name, delay in found]

    steps = [
        errors,
        lambda: [("t_search_ns", macro_checks.search_time(time, valid, vdd, rises) / NS)],
        lambda: [("flag_lead_ns", macro_checks.flag_lead(time, valid, matches, vdd, rises) / NS)],
        lambda: [("ml_margin_mv", macro_checks.ml_margin(time, matchlines, sclk, vddv, SEARCH, rises)[0] * 1e3)],
        sides,
        lambda: [("vrl_dip_mv", macro_checks.local_ref_dip(time, references, dones, sclk, vddv, rises) * 1e3)],
        segments,
        lambda: [("cpu_s_per_ns", macro_checks.cpu_per_ns(seconds, time))],
    ]
    return post.collect(steps)


if __name__ == "__main__":
    sys.exit(post.main("post_search", figures))
