import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import macro_checks, post, sweep_checks, wake_checks  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.patterns import WAKE_SWEEP  # noqa: E402
from lm.post import MATCHES  # noqa: E402

VECTORS = ["v(sleep)", "v(search)", "v(valid)", "v(ready)", "v(xdut.go)", "v(xdut.wake_ok)"] + MATCHES


def figures(folder, vdd):
    time, column, stored, seconds = post.read_run(folder, VECTORS)
    matches = [column[name] for name in MATCHES]
    valid, ready, wake_ok, go = (column[name] for name in ("v(valid)", "v(ready)", "v(xdut.wake_ok)", "v(xdut.go)"))
    rises = macro_checks.search_rises(time, column["v(search)"], vdd, WAKE_SWEEP)
    fall = wake_checks.sleep_fall(time, column["v(sleep)"], vdd, WAKE_SWEEP)

    # FIGURES
    def errors():
        found, checked = wake_checks.errors(time, valid, ready, wake_ok, matches, stored, vdd, WAKE_SWEEP, rises,
                                            fall)
        extra_go = sweep_checks.go_errors(time, go, vdd, rises)
        unheld = sweep_checks.valid_hold_errors(time, valid, vdd, rises)
        return [("errors", found + extra_go + unheld), ("go_errors", extra_go), ("valid_hold_errors", unheld),
                ("flags_checked", checked)]

    def timing():
        awake = sweep_checks.wake_ok_rise(time, wake_ok, vdd, fall)
        released = sweep_checks.pending_fall(time, column["v(search)"], vdd, WAKE_SWEEP, rises)
        return [("wake_ok_at_ns", awake / NS), ("fall_after_wake_ok_ns", (released - awake) / NS)]

    steps = [
        errors,
        timing,
        lambda: [("t_wake_ns", wake_checks.wake_time(time, valid, matches, vdd, WAKE_SWEEP, rises, fall) / NS)],
        lambda: [("cpu_s_per_ns", macro_checks.cpu_per_ns(seconds, time))],
    ]
    return post.collect(steps)


if __name__ == "__main__":
    sys.exit(post.main("post_wake_sweep", figures))
