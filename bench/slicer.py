#!/usr/bin/env python3
"""Slicer bench: trim search, offset before and after trim, trim range and decision time at one corner."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402

TRIM_BITS = 6
TRIM_MID = 32
TRIM_TOP = 2 ** TRIM_BITS - 1
SLICERS = ("even", "odd")
BRACKET = 0.08
MID_BRACKET = 0.04
HALVINGS = 7
TRIMMED_BRACKET = 0.01
TRIMMED_HALVINGS = 5
RANGE_HALVINGS = 5
# Each run starts from an operating point in reset and reads the first decision of each slicer,
# 50 ps before the next clock edge.
READ = {"even": 2.15, "odd": 2.65}
STEP = "10p"
MAX_STEP = "20p"
DECISION_INPUT = 0.005
# sum_p follows pad and rep by 6/7 behind the 3R pull-up
FOLLOW = 6 / 7


@dataclass
class Slicer:
    code: int
    accepted: bool
    offset_before: float
    offset_after: float
    threshold_low: float
    threshold_high: float
    decision: float

    @property
    def trim_range(self):
        return min(self.threshold_low - self.offset_before, self.offset_before - self.threshold_high)

    @property
    def trim_step(self):
        return (self.threshold_low - self.threshold_high) / TRIM_TOP


# DECK

def instance(name, slicer, vdd):
    """One rx_front for each slicer, so each searches its own input; the other slicer's code stays at mid."""
    trims = {other: f"trim_{other}_{name}" if other == slicer else "mid" for other in SLICERS}
    lines = [f"v_in_{name} rest_{name} 0 {{vdd/2+shift_{name}+dv_{name}/{FOLLOW:.6f}}}",
             f"v_step_{name} in_{name} rest_{name} pulse({{-step_{name}}} {{step_{name}}} 450p 20p 20p 980p 2000p)",
             f"r_pad_{name} in_{name} pad_{name} 25", f"c_pad_{name} pad_{name} 0 180f",
             f"r_rep_{name} in_{name} rep_{name} 100", f"c_rep_{name} rep_{name} 0 45f"]
    for bit in range(TRIM_BITS):
        lines.append(f"v_trim_{name}{bit} trim_{slicer}_{name}{bit} 0 {{vdd*code_{name}{bit}}}")
    pins = " ".join(f"{trims['even']}{bit}" if trims["even"] != "mid" else ("high" if bit == 5 else "low")
                    for bit in range(TRIM_BITS))
    pins += " " + " ".join(f"{trims['odd']}{bit}" if trims["odd"] != "mid" else ("high" if bit == 5 else "low")
                           for bit in range(TRIM_BITS))
    lines += [f"x_{name} pad_{name} rep_{name} vtt low high low low low low low high {pins} ck ckb ibias_{name} "
              f"q_even_{name} q_odd_{name} vdd vss rx_front",
              f"i_bias_{name} vdd ibias_{name} 20u",
              f"c_q_even_{name} q_even_{name} 0 9f", f"c_q_odd_{name} q_odd_{name} 0 9f",
              f"c_sum_p_{name} x_{name}.sum_p 0 15f", f"c_sum_n_{name} x_{name}.sum_n 0 15f"]
    return lines


def code_lines(name, code):
    return [f"alterparam code_{name}{bit} = {(code >> bit) & 1}" for bit in range(TRIM_BITS)]


def code_from(name, variable):
    """Trim bits of the code held in a shell variable."""
    lines = []
    for bit in range(TRIM_BITS):
        lines += [f"let bit = floor(${variable}/{2 ** bit}) - 2*floor(${variable}/{2 ** (bit + 1)})",
                  f"alterparam code_{name}{bit} = $&bit"]
    return lines


def decide(names):
    """A short run; each slicer's last decision goes to the shell variable decision_NAME."""
    lines = ["reset", f"tran {STEP} {READ['odd'] + 0.01}n 0 {MAX_STEP}"]
    for name, slicer in names.items():
        lines += [f"meas tran level find v(q_{slicer}_{name}) at={READ[slicer]}n",
                  "let level = level gt 0.5*v(vdd)[0]", f"set decision_{name} = $&level"]
    return lines + ["destroy all"]


def bisection(names, label, halvings, bracket=None):
    """Threshold of each slicer on its own input, within +-bracket; checks both ends first."""
    bracket = bracket or BRACKET
    lines = []
    for name in names:
        lines += [f"set low_{name} = {-bracket}", f"set high_{name} = {bracket}",
                  f"alterparam dv_{name} = {-bracket}"]
    lines += decide(names)
    lines += [f"if $decision_{name} = 1\n  echo bracket_failed_{label}_{name}\nend" for name in names]
    lines += [f"alterparam dv_{name} = {bracket}" for name in names]
    lines += decide(names)
    lines += [f"if $decision_{name} = 0\n  echo bracket_failed_{label}_{name}\nend" for name in names]
    for _ in range(halvings):
        for name in names:
            lines += [f"let middle = ($low_{name} + $high_{name})/2", f"set middle_{name} = $&middle",
                      f"alterparam dv_{name} = $middle_{name}"]
        lines += decide(names)
        for name in names:
            lines += [f"if $decision_{name} = 1", f"  set high_{name} = $middle_{name}", "else",
                      f"  set low_{name} = $middle_{name}", "end"]
    for name in names:
        lines += [f"let threshold = ($low_{name} + $high_{name})/2",
                  f"echo threshold_{label}_{name} = $&threshold"]
    return lines


def search(names):
    """The logic's offset_trim: MSB first, keep a bit when the slicer still reads ones at zero input."""
    lines = []
    for name in names:
        lines += [f"set code_{name} = 0", f"alterparam dv_{name} = 0"]
    for bit in reversed(range(TRIM_BITS)):
        for name in names:
            lines += [f"let trial = $code_{name} + {2 ** bit}", f"set trial_{name} = $&trial"]
            lines += code_from(name, f"trial_{name}")
        lines += decide(names)
        # a higher code sinks more from p, so a one means the code is already too high
        for name in names:
            lines += [f"if $decision_{name} = 0", f"  set code_{name} = $trial_{name}", "end"]
    return lines


def slicer_deck(corner, title="slicer trim search"):
    """Two rx_front instances: the even slicer of one and the odd slicer of the other are trimmed and measured."""
    names = {"e": "even", "o": "odd"}
    lines = [f"* {title} at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             ".option method=gear"]
    params = []
    for name in names:
        params += [f"shift_{name}=0", f"dv_{name}=0", f"step_{name}=0"] + [f"code_{name}{bit}={bit == 5:d}" for bit in range(TRIM_BITS)]
    lines += [".param " + " ".join(params), "vdd vdd 0 {vdd}", "vss vss 0 0", "v_low low 0 0", "v_high high 0 {vdd}",
              "v_vtt vtt 0 {vdd/2}"]
    lines += lane.clock("ck", "ck", corner.vdd, 1e-9, 0.2e-9, 100)
    lines += lane.clock("ckb", "ckb", corner.vdd, 1e-9, 0.7e-9, 100)
    for name, slicer in names.items():
        lines += instance(name, slicer, corner.vdd)
    lines += [".control", "set noinit"]

    # resting difference of pad and rep behind their impedances
    lines += ["op"]
    for name in names:
        lines += [f"let shift = -(v(x_{name}.sum_p) - v(x_{name}.sum_n))/{FOLLOW:.6f}",
                  f"alterparam shift_{name} = $&shift"]
    lines += ["destroy all"]

    lines += bisection(names, "mid", HALVINGS, MID_BRACKET)
    for code, label in ((0, "bottom"), (TRIM_TOP, "top")):
        for name in names:
            lines += code_lines(name, code)
        lines += bisection(names, label, RANGE_HALVINGS)

    lines += search(names)
    for name in names:
        lines += [f"echo code_{name} = $code_{name}"]
    # accepted only with a flip between the final code and the next one up
    for name in names:
        lines += [f"let above = $code_{name} + 1", f"set above_{name} = $&above",
                  f"if $code_{name} = {TRIM_TOP}", f"  set above_{name} = {TRIM_TOP}", "end"]
        lines += code_from(name, f"above_{name}")
    lines += decide(names)
    for name in names:
        lines += [f"echo flip_above_{name} = $decision_{name}"]
    for name in names:
        lines += code_from(name, f"code_{name}")
    lines += decide(names)
    for name in names:
        lines += [f"echo flip_at_{name} = $decision_{name}"]

    lines += bisection(names, "trimmed", TRIMMED_HALVINGS, TRIMMED_BRACKET)
    lines += decision_lines(names, corner)
    return lines + [".endc", ".end"]


def decision_lines(names, corner):
    """Input steps of +-5 mV about each trimmed threshold; time from the clock edge to the output's crossing."""
    lines = []
    for name in names:
        lines += [f"let center = $low_{name}/2 + $high_{name}/2", f"alterparam dv_{name} = $&center",
                  f"alterparam step_{name} = {DECISION_INPUT / FOLLOW:.6g}"]
    lines += ["reset", f"tran {STEP} 4.3n 0 {MAX_STEP}", "let half = 0.5*v(vdd)[0]"]
    # input - at the sample of 2.2 ns and + at 3.2 ns for even; + at 2.7 ns and - at 3.7 ns for odd
    edges = {"even": ("ck", {"fall": 3, "rise": 4}), "odd": ("ckb", {"rise": 3, "fall": 4})}
    for name, slicer in names.items():
        clock_name, order = edges[slicer]
        for direction, edge in order.items():
            tag = f"{slicer}_{direction}"
            lines += [f"meas tran clock_{tag} when v({clock_name})=half rise={edge}",
                      f"meas tran output_{tag} when v(q_{slicer}_{name})=half {direction}=1 from=clock_{tag}",
                      f"let decision = 1e12*(output_{tag} - clock_{tag})",
                      f"echo decision_{tag}_ps = $&decision"]
    return lines


# LOG

def echoed_word(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise lane.BenchError(f"expected one line '{name} = ...' in the log, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise lane.BenchError(f"'{name}' is not numeric: {found[0]}") from None


def read_log(log):
    """Both slicers' results; a bracket that did not hold, or a search without a flip, is kept as found."""
    failed = set(re.findall(r"^bracket_failed_(\w+)$", log, re.M))
    results = {}
    for name, slicer in (("e", "even"), ("o", "odd")):
        bad = sorted(label for label in failed if label.endswith(f"_{name}"))
        if bad:
            raise lane.BenchError(f"{slicer} slicer: the input bracket did not hold for {', '.join(bad)}")
        decisions = [echoed_word(log, f"decision_{slicer}_{direction}_ps") * 1e-12 for direction in ("rise", "fall")]
        code = int(echoed_word(log, f"code_{name}"))
        accepted = echoed_word(log, f"flip_at_{name}") == 0 and echoed_word(log, f"flip_above_{name}") == 1
        results[slicer] = Slicer(code, accepted and code < TRIM_TOP, echoed_word(log, f"threshold_mid_{name}"),
                                 echoed_word(log, f"threshold_trimmed_{name}"),
                                 echoed_word(log, f"threshold_bottom_{name}"), echoed_word(log, f"threshold_top_{name}"),
                                 max(decisions))
    return results


def figures(results):
    """The bench's figures in mV and ps; each worst is taken over both slicers."""
    slicers = [results[name] for name in SLICERS]
    for slicer in slicers:
        if not 0 < slicer.decision < 1e-9:
            raise lane.BenchError(f"a decision time of {slicer.decision * 1e12:.0f} ps is outside the clock period")
    return {"offset_mv": max(abs(slicer.offset_after) for slicer in slicers) * 1e3,
            "offset_before_mv": max(abs(slicer.offset_before) for slicer in slicers) * 1e3,
            "trim_range_mv": min(slicer.trim_range for slicer in slicers) * 1e3,
            "trim_step_mv": max(slicer.trim_step for slicer in slicers) * 1e3,
            "decision_ps": max(slicer.decision for slicer in slicers) * 1e12,
            "trim_failures": sum(not slicer.accepted for slicer in slicers)}


def run(corner):
    result = lane.run_ngspice(corner, "slicer", slicer_deck(corner)[:-1])
    return read_log(result.log), result.cpu_seconds


def offset_and_gain(corner):
    """For the model: raw offset at mid code (V), trim gain (V a code) and decision time (s) of each slicer."""
    results, _ = run(corner)
    return {name: {"v_raw": slicer.offset_before, "g_trim": -slicer.trim_step, "decision_s": slicer.decision}
            for name, slicer in results.items()}


def main(corner, arguments=()):
    results, cpu_seconds = run(corner)
    for name, slicer in results.items():
        lane.say(f"trim_{name}_code", slicer.code)
        lane.say(f"trim_{name}_accepted", int(slicer.accepted))
        lane.say(f"offset_{name}_before_mv", slicer.offset_before * 1e3)
        lane.say(f"offset_{name}_after_mv", slicer.offset_after * 1e3)
    for name, value in figures(results).items():
        lane.say(name, value)
    lane.say("cpu_s", cpu_seconds)


if __name__ == "__main__":
    try:
        main(lane.corner_from_environment(2e9), sys.argv[1:])
    except (lane.BenchError, ValueError) as error:
        print(f"slicer bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
