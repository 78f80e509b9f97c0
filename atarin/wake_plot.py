"""Wake-up timing from a model bench run folder: park, wake and relock after the 20 C drift (model)."""

import argparse
import json
from pathlib import Path

from atarin import logicio, response

STATE = logicio.STATE
HOLD = 16
# The bench's two drifts, in the order it runs them
DIRECTIONS = (("up", "+20 °C in standby"), ("down", "-20 °C in standby"))


class WakeError(ValueError):
    pass


def runs_of(flags, start, stop):
    """(first, last) line of every run of true flags from `start` up to `stop`."""
    found, first = [], None
    for line in range(start, stop):
        if flags[line] and first is None:
            first = line
        elif not flags[line] and first is not None:
            found.append((first, line - 1))
            first = None
    if first is not None:
        found.append((first, stop - 1))
    return found


def first_run(trace, name, states, start, stop):
    flags = [state in states for state in trace["state"]]
    found = runs_of(flags, start, stop)
    if not found:
        raise WakeError(f"no {name} between trace lines {start} and {stop}")
    return found[0]


def phases(trace, park_cycle, wake_cycle, stop_cycle):
    """Trace lines of each phase of one park, wake and relock, from the standby write after
    reference edge `park_cycle` to `stop_cycle`, with the wake written before edge `wake_cycle`.
    Lines are those of logicio's trace, where line n holds the reading of edge n + 1 and the
    state after it."""
    start, stop = park_cycle - 1, min(stop_cycle - 1, len(trace["state"]))
    park = first_run(trace, "park", {STATE["standby"]}, start, stop)
    wait = first_run(trace, "supply wait", {STATE["wake_wait"]}, park[1] + 1, stop)
    measure = first_run(trace, "frequency measure", {STATE["wake_measure"]}, wait[1] + 1, stop)
    check = first_run(trace, "check", {STATE["wake_check"]}, measure[1] + 1, stop)
    preset = first_run(trace, "integral preset and realign", {STATE["gains"], STATE["align"]}, check[1] + 1, stop)
    if any(state != STATE["wake_check"] for state in trace["state"][check[0]:check[1] + 1]):
        raise WakeError("the check is interrupted")
    if trace["state"][preset[1] + 1] != STATE["track"]:
        raise WakeError("tracking does not follow the realign")
    boosted = runs_of(trace["boost"], preset[1] + 1, stop)
    if not boosted or boosted[0][0] != preset[1] + 2:
        raise WakeError("the PI does not resume with doubled gains after the realign")
    lock_line = next((line for line in range(preset[1] + 1, stop) if trace["lock"][line]), None)
    if lock_line is None:
        raise WakeError(f"no lock flag before trace line {stop}")

    # the bench's relock figure: cycles from the wake to the start of a hold within one LSB
    wake_line = wake_cycle - 1
    errors = [abs(error) if state == STATE["track"] else 1e6
              for error, state in zip(trace["error_lsb"][:stop], trace["state"][:stop])]
    try:
        relock = response.relock_cycles(errors, wake_line, limit_lsb=1.0, hold=HOLD)
    except ValueError as failure:
        raise WakeError(f"no relock after the wake: {failure}") from None

    fine_before, fine_after = trace["fine"][measure[1]], trace["fine"][check[0]]
    coarse_before, coarse_after = trace["coarse"][measure[1]], trace["coarse"][check[0]]
    if coarse_before != coarse_after:
        raise WakeError("the wake stepped coarse; this timing table covers the fine step alone")
    return {
        "park": park, "supply wait": wait, "frequency measure": measure,
        "fine step": (check[0], check[0]), "check": check, "integral preset and realign": preset,
        "first tracking edge": (preset[1] + 1, preset[1] + 1), "doubled-gain PI": boosted[0], "lock": (lock_line, lock_line),
        "relock": relock, "wake_line": wake_line, "fine": (fine_before, fine_after),
    }


NOTES = {
    "park": "state standby, ring parked, codes and integral kept",
    "supply wait": "ring supply settles",
    "frequency measure": "8 readings summed, decided one edge after the last",
    "check": "8 more readings at the new fine code, which preset the integral",
    "integral preset and realign": "gains, then R realigned to the DCO phase",
    "first tracking edge": "PI starts on the next edge",
    "doubled-gain PI": "proportional gain doubled, integral gain four times",
}


def phase_table(found, park_cycle):
    """Markdown rows: phase, first reference edge after the standby write, length in edges."""
    lines = ["| Phase | From cycle | Cycles | Note |", "|---|---|---|---|"]
    for name in ("park", "supply wait", "frequency measure", "fine step", "check",
                 "integral preset and realign", "first tracking edge", "doubled-gain PI"):
        first, last = found[name]
        if name == "fine step":
            lines.append(f"| fine step | {first + 1 - park_cycle} | 0 | fine {found['fine'][0]} to "
                         f"{found['fine'][1]} on the measure's decision edge |")
        else:
            lines.append(f"| {name} | {first + 1 - park_cycle} | {last - first + 1} | {NOTES[name]} |")
    hold = found["wake_line"] + found["relock"] + 1 - park_cycle
    lines.append(f"| hold within one LSB | {hold} | 16 | relock figure: {found['relock']} cycles from the wake "
                 f"write (cycle {found['wake_line'] + 1 - park_cycle}) |")
    lines.append(f"| lock flag | {found['lock'][0] + 1 - park_cycle} | | asserted after the 16-cycle hold |")
    return "\n".join(lines) + "\n"


COLOURS = {"park": "0.75", "supply wait": "tab:red", "frequency measure": "tab:orange", "check": "tab:olive",
           "integral preset and realign": "tab:purple", "doubled-gain PI": "tab:cyan"}


def draw(runs, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, len(runs), figsize=(6 * len(runs), 6.5), dpi=100, sharex="col",
                                gridspec_kw={"height_ratios": [2, 2, 1.2]}, squeeze=False)
    for column, (label, trace, park_cycle, found) in enumerate(runs):
        error_axis, code_axis, flag_axis = axes[:, column]
        first, last = park_cycle - 8, found["wake_line"] + found["relock"] + HOLD + 8
        lines = range(first - 1, last)
        cycles = [line + 1 - park_cycle for line in lines]
        # the first tracked line still holds the reading from before the realign
        stale = found["first tracking edge"][0]
        tracking = [trace["state"][line] == STATE["track"] and line != stale for line in lines]
        error = [trace["error_lsb"][line] if track else float("nan") for line, track in zip(lines, tracking)]
        error_axis.step(cycles, error, where="post", color="k")
        error_axis.axhspan(-1, 1, color="0.9")
        error_axis.set_ylim(-4, 4)
        error_axis.set_ylabel("phase error (LSB)")
        error_axis.set_title(label)
        code_axis.step(cycles, [trace["fine"][line] for line in lines], where="post", label="fine")
        code_axis.step(cycles, [trace["therm"][line] for line in lines], where="post", label="thermometer")
        code_axis.plot(cycles, [trace["integral"][line] for line in lines], label="integral")
        code_axis.set_ylabel("code")
        code_axis.legend(loc="upper right", fontsize=7)
        for offset, (name, values) in enumerate((("park", trace["park"]), ("boost", trace["boost"]),
                                                 ("lock", trace["lock"]))):
            flag_axis.step(cycles, [2 * offset + 0.8 * values[line] for line in lines], where="post")
        flag_axis.set_yticks([0.4, 2.4, 4.4], ["park", "boost", "lock"])
        flag_axis.set_xlabel("reference cycle after the standby write")
        for name, colour in COLOURS.items():
            start, stop = found[name]
            for axis in (error_axis, code_axis, flag_axis):
                axis.axvspan(start + 1 - park_cycle, stop + 2 - park_cycle, color=colour, alpha=0.25, linewidth=0,
                             label=None)
        step_cycle = found["fine step"][0] + 1 - park_cycle
        code_axis.axvline(step_cycle, color="k", linestyle=":", linewidth=1)
        hold_cycle = found["wake_line"] + found["relock"] + 1 - park_cycle
        error_axis.axvline(hold_cycle, color="tab:green", linewidth=1)
        error_axis.annotate("hold starts", (hold_cycle, 3.2), fontsize=7, color="tab:green")
    handles = [matplotlib.patches.Patch(color=colour, alpha=0.4, label=name) for name, colour in COLOURS.items()]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=7, frameon=False)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out)


def load(run):
    summary = json.loads((run / "model_summary.json").read_text())
    plans = summary.get("plans")
    if not plans or not all(key in plans[0] for key in ("park_up", "wake_up", "park_down", "wake_down",
                                                       "fcw_change")):
        raise WakeError(f"{run}: model_summary.json has no park and wake plan")
    return summary, plans[0], logicio.read_trace(run / "high" / "logic_trace.csv")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/atarin.sim.model/spec/model/tt")
    parser.add_argument("--out", default="doc/wake_timing.png")
    arguments = parser.parse_args()
    run = Path(arguments.run)
    summary, plan, trace = load(run)
    stops = {"up": plan["park_down"], "down": plan["fcw_change"]}
    drawn = []
    for name, label in DIRECTIONS:
        found = phases(trace, plan[f"park_{name}"], plan[f"wake_{name}"], stops[name])
        bench = summary["figures"].get(f"relock_{name}_cycles")
        if bench is not None and bench != found["relock"]:
            raise WakeError(f"relock {name}: the trace gives {found['relock']} cycles, the bench {bench}")
        print(f"{label} (relock {found['relock']} cycles)")
        print(phase_table(found, plan[f"park_{name}"]))
        drawn.append((f"{label}: relock in {found['relock']} cycles", trace, plan[f"park_{name}"], found))
    draw(drawn, arguments.out, f"Park, wake and relock at FCW 16, model bench at {run.name} (model)")


if __name__ == "__main__":
    main()
