#!/usr/bin/env python3

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import common as lane  # noqa: E402

TRIM_BITS = 6
TRIM_MID = 32
TRIM_TOP = 2 ** TRIM_BITS - 1
SLICERS = ("even", "odd")
# input brackets (V at the slicer) and halvings of each threshold search
MID = (-0.04, 0.04, 6)
BOTTOM = (0.0, 0.096, 5)
TOP = (-0.096, 0.0, 5)
TRIMMED = (-0.01, 0.01, 5)
# Each trial starts from an operating point in reset and reads each slicer's second decision,
# 50 ps before its next clock edge; the first one follows the operating point, not the other slicer.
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
    decision: float


@dataclass
class Range:
    offset_before: float
    threshold_low: float
    threshold_high: float

    @property
    def trim_range(self):
        return min(self.threshold_low - self.offset_before, self.offset_before - self.threshold_high)

    @property
    def trim_step(self):
        return (self.threshold_low - self.threshold_high) / TRIM_TOP


# DECK

def front(vdd):
    """One rx_front. Its input takes the even slicer's trial level around even samples and the odd
    slicer's around odd ones, switching 250 ps before each sample; a step source adds +-5 mV that
    changes sign every clock period for the decision run."""
    trims = " ".join(f"trim_{slicer}{bit}" for slicer in SLICERS for bit in range(TRIM_BITS))
    lines = [f"v_in rest 0 pulse({{vdd/2+shift+dv_even/{FOLLOW:.6f}}} {{vdd/2+shift+dv_odd/{FOLLOW:.6f}}} "
             "450p 20p 20p 480p 1000p)",
             "v_step in rest pulse({-step} {step} 950p 20p 20p 980p 2000p)",
             "r_pad in pad 25", "c_pad pad 0 180f", "r_rep in rep 100", "c_rep rep 0 45f",
             f"x_front pad rep vtt low high low low low low low high {trims} ck ckb ibias q_even q_odd vdd vss rx_front",
             "i_bias vdd ibias 20u", "c_q_even q_even 0 9f", "c_q_odd q_odd 0 9f"]
    for slicer in SLICERS:
        lines += [f"v_trim_{slicer}{bit} trim_{slicer}{bit} 0 {{vdd*code_{slicer}{bit}}}" for bit in range(TRIM_BITS)]
    return lines


def code_lines(slicer, code):
    return [f"alterparam code_{slicer}{bit} = {(code >> bit) & 1}" for bit in range(TRIM_BITS)]


def code_from(slicer, variable):
    """Trim bits of the code held in a shell variable."""
    lines = []
    for bit in range(TRIM_BITS):
        lines += [f"let bit = floor(${variable}/{2 ** bit}) - 2*floor(${variable}/{2 ** (bit + 1)})",
                  f"alterparam code_{slicer}{bit} = $&bit"]
    return lines


def decide():
    """A short run; each slicer's decision goes to the shell variable decision_SLICER."""
    lines = ["reset", f"tran {STEP} {READ['odd'] + 0.01}n 0 {MAX_STEP}"]
    for slicer in SLICERS:
        lines += [f"meas tran level find v(q_{slicer}) at={READ[slicer]}n",
                  "let level = level gt 0.5*v(vdd)[0]", f"set decision_{slicer} = $&level"]
    return lines + ["destroy all"]


def bisection(label, bracket, around=False):
    """Threshold of each slicer on its own input level, within the bracket or within the bracket about
    the slicer's mid-code threshold. A threshold that ends within one resolution of either end of its
    bracket is reported as a bracket failure."""
    low, high, halvings = bracket
    resolution = (high - low) / 2 ** halvings
    lines = []
    for slicer in SLICERS:
        base = f"$mid_{slicer} + " if around else ""
        lines += [f"let end = {base}{low}", f"set low_{slicer} = $&end", f"set start_{slicer} = $&end",
                  f"let end = {base}{high}", f"set high_{slicer} = $&end", f"set stop_{slicer} = $&end"]
    for _ in range(halvings):
        for slicer in SLICERS:
            lines += [f"let middle = ($low_{slicer} + $high_{slicer})/2", f"set middle_{slicer} = $&middle",
                      f"alterparam dv_{slicer} = $middle_{slicer}"]
        lines += decide()
        for slicer in SLICERS:
            lines += [f"if $decision_{slicer} = 1", f"  set high_{slicer} = $middle_{slicer}", "else",
                      f"  set low_{slicer} = $middle_{slicer}", "end"]
    for slicer in SLICERS:
        lines += [f"let threshold = ($low_{slicer} + $high_{slicer})/2",
                  f"echo threshold_{label}_{slicer} = $&threshold",
                  f"if (threshold lt $start_{slicer} + {resolution:.6g}) or (threshold gt $stop_{slicer} - {resolution:.6g})",
                  f"  echo bracket_failed_{label}_{slicer}", "end"]
        if label == "mid":
            lines += [f"set mid_{slicer} = $&threshold"]
    return lines


def search():
    """The logic's offset_trim: MSB first, keep a bit while the slicer still reads zeros at zero input."""
    lines = []
    for slicer in SLICERS:
        lines += [f"set code_{slicer} = 0", f"alterparam dv_{slicer} = 0"]
    for bit in reversed(range(TRIM_BITS)):
        for slicer in SLICERS:
            lines += [f"let trial = $code_{slicer} + {2 ** bit}", f"set trial_{slicer} = $&trial"]
            lines += code_from(slicer, f"trial_{slicer}")
        lines += decide()
        # a higher code sinks more from p, so a one means the code is already too high
        for slicer in SLICERS:
            lines += [f"if $decision_{slicer} = 0", f"  set code_{slicer} = $trial_{slicer}", "end"]
    return lines


def deck_start(corner, title):
    vdd = corner.vdd
    # KLU gave the same thresholds, codes and decision times as the default solver to the last printed digit
    # at tt and ff (mismatch sample 2) at 74 % of the CPU. At ss the slow latch leaves a marginal sample's
    # trimmed threshold dependent on the solver's rounding (3 mV in sample 5), with either solver.
    lines = [f"* {title} at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             ".option method=gear", ".options klu"]
    params = ["shift=0", "step=0"] + [f"dv_{slicer}=0" for slicer in SLICERS]
    params += [f"code_{slicer}{bit}={bit == 5:d}" for slicer in SLICERS for bit in range(TRIM_BITS)]
    lines += [".param " + " ".join(params), "vdd vdd 0 {vdd}", "vss vss 0 0", "v_low low 0 0", "v_high high 0 {vdd}",
              "v_vtt vtt 0 {vdd/2}"]
    lines += lane.clock("ck", "ck", vdd, 1e-9, 0.2e-9, 100) + lane.clock("ckb", "ckb", vdd, 1e-9, 0.7e-9, 100)
    lines += front(vdd)
    lines += [".control", "set noinit"]

    # resting difference of pad and rep behind their impedances
    lines += ["op", f"let shift = -(v(x_front.sum_p) - v(x_front.sum_n))/{FOLLOW:.6f}", "alterparam shift = $&shift",
              "destroy all"]
    return lines + bisection("mid", MID)


def slicer_deck(corner, title="slicer trim search"):
    """Offset before and after the logic's trim search, the flip check and the decision time."""
    lines = deck_start(corner, title)
    lines += search()
    for slicer in SLICERS:
        lines += [f"echo code_{slicer} = $code_{slicer}"]
    # Accepted only with a flip between the final code and a neighbour: the one above when the final
    # code reads zero, else the one below. Each slicer is checked with the other at its final code,
    # because a slicer's threshold moves by a fraction of a mV with the other's code through sum_p and
    # sum_n, so a threshold within that of zero may flip one code lower than the search ended.
    for slicer in SLICERS:
        lines += code_from(slicer, f"code_{slicer}")
    lines += decide()
    for slicer in SLICERS:
        lines += [f"echo flip_at_{slicer} = $decision_{slicer}", f"set at_{slicer} = $decision_{slicer}"]
    for slicer in SLICERS:
        lines += [f"let neighbour = $code_{slicer} + 1 - 2*$at_{slicer}",
                  f"if neighbour gt {TRIM_TOP}", f"  let neighbour = {TRIM_TOP}", "end",
                  "if neighbour lt 0", "  let neighbour = 0", "end", f"set neighbour_{slicer} = $&neighbour",
                  f"echo neighbour_{slicer} = $neighbour_{slicer}"]
        lines += code_from(slicer, f"neighbour_{slicer}")
        lines += decide()
        lines += [f"echo flip_neighbour_{slicer} = $decision_{slicer}"]
        lines += code_from(slicer, f"code_{slicer}")

    lines += bisection("trimmed", TRIMMED)
    lines += decision_lines()
    return lines + [".endc"]


def range_deck(corner, title="slicer trim range"):
    """Thresholds at mid code and at both ends of the trim code, for the trim range and the model's trim gain."""
    lines = deck_start(corner, title)
    for code, label, bracket in ((0, "bottom", BOTTOM), (TRIM_TOP, "top", TOP)):
        for slicer in SLICERS:
            lines += code_lines(slicer, code)
        lines += bisection(label, bracket, around=True)
    return lines + [".endc"]


def decision_lines():
    """+-5 mV about each trimmed threshold, changing sign every period; clock edge to output crossing."""
    lines = []
    for slicer in SLICERS:
        lines += [f"let center = $low_{slicer}/2 + $high_{slicer}/2", f"alterparam dv_{slicer} = $&center"]
    # a decision slower than half a period still shows within the 1.1 ns after the fourth sample
    lines += [f"alterparam step = {DECISION_INPUT / FOLLOW:.6g}", "reset", f"tran {STEP} 4.8n 0 {MAX_STEP}",
              "let half = 0.5*v(vdd)[0]"]
    # both slicers see - at their third sample and + at their fourth
    for slicer, clock_name in (("even", "ck"), ("odd", "ckb")):
        for direction, edge in (("fall", 3), ("rise", 4)):
            tag = f"{slicer}_{direction}"
            lines += [f"meas tran clock_{tag} when v({clock_name})=half rise={edge}",
                      f"meas tran output_{tag} when v(q_{slicer})=half {direction}=1 from=clock_{tag}",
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


def failed_brackets(log, slicer):
    failed = set(re.findall(r"^bracket_failed_(\w+)$", log, re.M))
    bad = sorted(label for label in failed if label.endswith(f"_{slicer}"))
    if bad:
        raise lane.BenchError(f"{slicer} slicer: the input bracket did not hold for {', '.join(bad)}")


def read_log(log):
    """Both slicers' trim results; a bracket that did not hold fails, a search without a flip is kept as found."""
    results = {}
    for name in SLICERS:
        failed_brackets(log, name)
        decisions = [echoed_word(log, f"decision_{name}_{direction}_ps") * 1e-12 for direction in ("rise", "fall")]
        code = int(echoed_word(log, f"code_{name}"))
        at, neighbour = echoed_word(log, f"flip_at_{name}"), echoed_word(log, f"flip_neighbour_{name}")
        step = echoed_word(log, f"neighbour_{name}") - code
        accepted = at != neighbour and step == (1 if at == 0 else -1)
        results[name] = Slicer(code, accepted, echoed_word(log, f"threshold_mid_{name}"),
                               echoed_word(log, f"threshold_trimmed_{name}"), max(decisions))
    return results


def read_range(log):
    """Both slicers' thresholds at mid code and at the ends of the code."""
    ranges = {}
    for name in SLICERS:
        failed_brackets(log, name)
        ranges[name] = Range(echoed_word(log, f"threshold_mid_{name}"), echoed_word(log, f"threshold_bottom_{name}"),
                             echoed_word(log, f"threshold_top_{name}"))
    return ranges


def figures(results):
    """The bench's figures in mV and ps; each worst is taken over both slicers."""
    slicers = [results[name] for name in SLICERS]
    for slicer in slicers:
        if not 0 < slicer.decision < 1e-9:
            raise lane.BenchError(f"a decision time of {slicer.decision * 1e12:.0f} ps is outside the clock period")
    return {"offset_mv": max(abs(slicer.offset_after) for slicer in slicers) * 1e3,
            "offset_before_mv": max(abs(slicer.offset_before) for slicer in slicers) * 1e3,
            "decision_ps": max(slicer.decision for slicer in slicers) * 1e12,
            "trim_failures": sum(not slicer.accepted for slicer in slicers)}


def range_figures(ranges):
    """Trim range on the smaller side and the coarser step, over both slicers, in mV."""
    for name, found in ranges.items():
        if not found.threshold_high < found.offset_before < found.threshold_low:
            raise lane.BenchError(f"{name} slicer: the code's ends do not lie either side of its mid-code threshold")
    return {"trim_range_mv": min(found.trim_range for found in ranges.values()) * 1e3,
            "trim_step_mv": max(found.trim_step for found in ranges.values()) * 1e3}


def run(corner):
    result = lane.run_ngspice(corner, "slicer", slicer_deck(corner))
    return read_log(result.log), result.cpu_seconds


def run_range(corner):
    result = lane.run_ngspice(corner, "slicer_range", range_deck(corner))
    return read_range(result.log), result.cpu_seconds


def model_terms(ranges):
    """The model adds v_raw + g_trim (trim - 32) to the slicer input, so both are the threshold's negatives."""
    return {name: {"v_raw": -found.offset_before, "g_trim": found.trim_step} for name, found in ranges.items()}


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
