import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import macro_checks, post  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.patterns import MACRO  # noqa: E402
from lm.post import BRANCH, DONES, MATCHES, MATCHLINES, REFERENCES  # noqa: E402

VECTORS = ["v(search)", "v(valid)", "v(vdd)", BRANCH, "v(vref)", "v(xdut.sclk)", "v(xdut.vddv)",
           "v(xdut.rsl)", "v(xdut.xsc.det)"] + MATCHES + MATCHLINES + REFERENCES + DONES


def figures(folder, vdd):
    time, column, stored, seconds = post.read_run(folder, VECTORS)
    matches = [column[name] for name in MATCHES]
    matchlines = [column[name] for name in MATCHLINES]
    references = [column[name] for name in REFERENCES]
    dones = [column[name] for name in DONES]
    vddv, sclk = column["v(xdut.vddv)"], column["v(xdut.sclk)"]
    rises = macro_checks.search_rises(time, column["v(search)"], vdd, MACRO)

    # FIGURES
    def errors():
        flag_errors, checked = macro_checks.flag_errors(time, column["v(valid)"], matches, vdd, MACRO, rises)
        stored_errors = macro_checks.storage_errors(stored, vdd, MACRO.entries_at(MACRO.stop_ns))
        return [("errors", flag_errors + stored_errors), ("flags_checked", checked)]

    def margin():
        worst, hit, near = macro_checks.ml_margin(time, matchlines, sclk, vddv, MACRO, rises)
        return [("ml_margin_mv", worst * 1e3), ("ml_match_min_v", hit), ("ml_miss_max_v", near)]

    def sides():
        match_side, miss_side = macro_checks.sense_sides(time, matchlines, references[:len(matchlines)], sclk, vddv,
                                                         MACRO, rises)
        return [("match_side_mv", match_side * 1e3), ("miss_side_mv", miss_side * 1e3)]

    steps = [
        errors,
        lambda: [("t_search_ns", macro_checks.search_time(time, column["v(valid)"], vdd, rises) / NS)],
        lambda: [("flag_lead_ns", macro_checks.flag_lead(time, column["v(valid)"], matches, vdd, rises) / NS)],
        margin,
        sides,
        lambda: [("vref_dip_mv", macro_checks.vref_dip(time, column["v(vref)"], sclk, vddv, rises) * 1e3)],
        lambda: [("vrl_dip_mv", macro_checks.local_ref_dip(time, references, dones, sclk, vddv, rises) * 1e3)],
        lambda: [("replica_skew_pct", macro_checks.replica_skew(time, column["v(xdut.rsl)"], column["v(xdut.xsc.det)"],
                                                                vddv, rises, MACRO.notes["replica_pairs"]))],
        lambda: [("e_search_pj", macro_checks.search_energy(time, column["v(vdd)"], column[BRANCH[0]], MACRO) * 1e12)],
        lambda: [("cpu_s_per_ns", macro_checks.cpu_per_ns(seconds, time))],
    ]
    return post.collect(steps)


if __name__ == "__main__":
    sys.exit(post.main("post_macro", figures))
