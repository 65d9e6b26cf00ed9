import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import macro_checks, post, wake_checks  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.patterns import WAKE  # noqa: E402
from lm.post import BRANCH, MATCHES, MATCHLINES  # noqa: E402

VECTORS = ["v(clk)", "v(sleep)", "v(search)", "v(valid)", "v(ready)", BRANCH, "v(vref)", "v(xdut.sclk)",
           "v(xdut.vddv)", "v(xdut.go)", "v(xdut.wake_ok)"] + MATCHES + MATCHLINES


def figures(folder, vdd):
    time, column, stored, seconds = post.read_run(folder, VECTORS)
    matches = [column[name] for name in MATCHES]
    matchlines = [column[name] for name in MATCHLINES]
    valid, ready, wake_ok = column["v(valid)"], column["v(ready)"], column["v(xdut.wake_ok)"]
    rises = macro_checks.search_rises(time, column["v(search)"], vdd, WAKE)
    fall = wake_checks.sleep_fall(time, column["v(sleep)"], vdd, WAKE)
    stop = wake_checks.pending_window(time, WAKE, rises)[1]

    # FIGURES
    def errors():
        found, checked = wake_checks.errors(time, valid, ready, wake_ok, matches, stored, vdd, WAKE, rises, fall)
        return [("errors", found), ("flags_checked", checked)]

    def go():
        return wake_checks.first_rise(time, column["v(xdut.go)"], vdd, fall, stop, "go")

    def ml_vref():
        rows = wake_checks.full_match_rows(WAKE)
        return wake_checks.ml_over_vref(time, matchlines, rows, column["v(vref)"], column["v(xdut.sclk)"],
                                        column["v(xdut.vddv)"], go(), stop)

    steps = [
        errors,
        lambda: [("t_wake_ns", wake_checks.wake_time(time, valid, matches, vdd, WAKE, rises, fall) / NS)],
        lambda: [("i_sleep_ua", wake_checks.sleep_current(time, column[BRANCH[0]], column["v(clk)"], vdd, WAKE) * 1e6)],
        lambda: [("ml_at_go_v", wake_checks.ml_at(time, matchlines, wake_checks.full_match_rows(WAKE), go()))],
        lambda: [("ml_vref_mv", ml_vref() * 1e3)],
        lambda: [("wake_ok_ns", (wake_checks.first_rise(time, wake_ok, vdd, fall, time[-1], "wake_ok") - fall) / NS)],
        lambda: [("go_ns", (go() - fall) / NS)],
        lambda: [("cpu_s_per_ns", macro_checks.cpu_per_ns(seconds, time))],
    ]
    return post.collect(steps)


if __name__ == "__main__":
    sys.exit(post.main("post_wake", figures))
