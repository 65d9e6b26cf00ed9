import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import macro_checks, post  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.patterns import FULL_WRITE  # noqa: E402
from lm.post import MATCHES, MATCHLINES  # noqa: E402

VECTORS = ["v(search)", "v(valid)", "v(xdut.sclk)", "v(xdut.vddv)"] + MATCHES + MATCHLINES


def figures(folder, vdd):
    time, column, stored, seconds = post.read_run(folder, VECTORS)
    matches = [column[name] for name in MATCHES]
    matchlines = [column[name] for name in MATCHLINES]
    valid = column["v(valid)"]
    rises = macro_checks.search_rises(time, column["v(search)"], vdd, FULL_WRITE)

    # FIGURES
    def errors():
        flag_errors, checked = macro_checks.flag_errors(time, valid, matches, vdd, FULL_WRITE, rises)
        stored_errors = macro_checks.storage_errors(stored, vdd, FULL_WRITE.entries_at(FULL_WRITE.stop_ns))
        return [("errors", flag_errors + stored_errors), ("flag_errors", flag_errors),
                ("storage_errors", stored_errors), ("flags_checked", checked)]

    def margin():
        worst, hit, near = macro_checks.ml_margin(time, matchlines, column["v(xdut.sclk)"], column["v(xdut.vddv)"],
                                                  FULL_WRITE, rises)
        return [("ml_margin_mv", worst * 1e3)]

    steps = [
        errors,
        lambda: [("t_search_ns", macro_checks.search_time(time, valid, vdd, rises) / NS)],
        lambda: [("flag_lead_ns", macro_checks.flag_lead(time, valid, matches, vdd, rises) / NS)],
        margin,
        lambda: [("cpu_s_per_ns", macro_checks.cpu_per_ns(seconds, time))],
    ]
    return post.collect(steps)


if __name__ == "__main__":
    sys.exit(post.main("post_full_write", figures))
