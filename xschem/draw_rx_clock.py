#!/usr/bin/env python3
"""Writes xschem/rx_clock.sch from the device list below."""

import sys
from pathlib import Path

PORTS = [("iopin", "ck_pad")] + [("ipin", f"phase{bit}") for bit in range(6)] + \
        [("opin", "ck"), ("opin", "ckb"), ("iopin", "vdd"), ("iopin", "vss")]

# SIZES
STAGES = 9
LINE_N = "0.6e-06"          # inverter of a line stage
LINE_P = "1.2e-06"
STARVE_N = "1.3e-06"          # starving devices, l=0.26u
STARVE_P = "2.8e-06"
LEG_N = "3e-07"             # unit leg's inverter, switches only, small to keep b1 and b2 loads even
LEG_P = "6e-07"
TREE = ("6e-07", "1.2e-06")  # quadrant pass gates; wider ones slowed the quadrant bits behind their 1 kohm
LEG_STARVE_N = "3.9e-07"     # unit leg's starving devices, l=0.26u: 3.25e-07, a quarter of a line stage's,
                             # pulled 12.1 uA against the PMOS half's 14.4 uA at mid-supply (tt)
LEG_STARVE_P = "7e-07"
RESTORE_WEIGHT = 8           # restoring leg, in unit legs


def nmos(name, drain, gate, source, w, l="0.13u", m=1, ng=1):
    return ("nmos", name, {"D": drain, "G": gate, "S": source, "B": "vss"}, f"l={l} w={w} ng={ng} m={m}")


def pmos(name, drain, gate, source, w, l="0.13u", m=1, ng=1):
    return ("pmos", name, {"D": drain, "G": gate, "S": source, "B": "vdd"}, f"l={l} w={w} ng={ng} m={m}")


def rppd(name, plus, minus, w, l, m=1):
    return ("rppd", name, {"P": plus, "M": minus}, f"w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m={m}")


def cmim(name, top, bottom, w, l, m=1):
    return ("cmim", name, {"P": top, "M": bottom}, f"model=cap_cmim w={w} l={l} m={m} spiceprefix=X")


def inverter(name, output, source, wn, wp, l="0.13u", m=1):
    return [nmos(f"MN{name}", output, source, "vss", wn, l, m), pmos(f"MP{name}", output, source, "vdd", wp, l, m)]


def gate_pair(name, a, b, gate_n, gate_p, wn="6e-07", wp="1.2e-06", m=1):
    return [nmos(f"MN{name}", b, gate_n, a, wn, m=m), pmos(f"MP{name}", b, gate_p, a, wp, m=m)]


def devices():
    found = []

    def add(text, *items):
        found.append(("text", text))
        for item in items:
            found.extend(item if isinstance(item, list) else [item])

    # TERMINATION AND RECEIVER
    add("four 200 ohm legs: 50 ohm, wide for 6 mA peaks", rppd("R1", "ck_pad", "term", "2e-06", "1.27e-06", 4))
    add("10 pF: 16 ohm at 1 GHz, 1.7 ns with the wire for the pad to settle",
        cmim("C1", "term", "vss", "5.8e-05", "5.8e-05", 2))
    add("290 fF: ten times the receiver input", cmim("C2", "ck_pad", "rx_in", "1.4e-05", "1.4e-05"))
    add("6.8 kohm: 2 ns with C2, 8 % feedback at 1 GHz", rppd("R2", "rx_in", "a", "5e-07", "1.3e-05"))
    add("receiver, 2:1 puts its trip near vdd/2", pmos("M1", "a", "rx_in", "vdd", "8e-06", ng=2))
    add("receiver, drives the first line stage", nmos("M2", "a", "rx_in", "vss", "4e-06"))

    # DELAY-LOCKED LINE
    add("starving bias: vctrl sets the current, vbp and vbn carry it to every stage",
        nmos("MNB", "vbp", "vctrl", "vss", STARVE_N, "0.26u"), pmos("MPB", "vbp", "vbp", "vdd", STARVE_P, "0.26u"),
        pmos("MPBN", "vbn", "vbp", "vdd", STARVE_P, "0.26u"), nmos("MNBN", "vbn", "vbn", "vss", STARVE_N, "0.26u"))
    add("floor of about 27 uA at ff, three quarters of the current at lock there: the line's delay stays under "
        "1.3 periods, so an overshoot never stalls the line", nmos("MNF", "vbp", "vdd", "vss", "5e-07", "4u"))
    add("100 fF holds vbp against the kicks of the switching stages", cmim("CBP", "vbp", "vdd", "8e-06", "8e-06"))
    for stage in range(STAGES + 1):
        source, output = ("a" if stage == 0 else f"d{stage - 1}"), f"d{stage}"
        note = ("stages 0 and 1 shape the receiver's edge like the others'; the line locks d1 to d9"
                if stage == 0 else "")
        add(note, pmos(f"MPS{stage}", f"p{stage}", "vbp", "vdd", STARVE_P, "0.26u"),
            pmos(f"MPI{stage}", output, source, f"p{stage}", LINE_P),
            nmos(f"MNI{stage}", output, source, f"n{stage}", LINE_N),
            nmos(f"MNS{stage}", f"n{stage}", "vbn", "vss", STARVE_N, "0.26u"))
    # odd taps feed the interpolator and the detector through equal buffers, and d9 drives a stage input
    # as the others do, so every stage carries the same load
    add("tap buffers strong enough for 100 ps edges through two pass gates: with 300 ps edges a quadrant "
        "change left the new tree's output between levels and shifted the mixing node")
    for tap in (1, 3, 5, 7, 9):
        add("", inverter(f"TB{tap}", f"t{tap}", f"d{tap}", "1.5e-06", "2.4e-06"))
    add("", inverter("D10", "d10", "d9", LINE_N, LINE_P))
    add("matches t9's load to t1's multiplexer inputs", cmim("CT9", "t9", "vss", "1.6e-06", "1.6e-06"))

    # PHASE DETECTOR AND CHARGE PUMP
    add("pair compares t1 with t9 only while t3 is high, around their falling edges; wide for headroom under "
        "the diodes", nmos("MNPA", "pull_diode", "t1", "tail", "2e-06"), nmos("MNPB", "push_diode", "t9", "tail", "2e-06"))
    add("tail switch, on while t3 is high", nmos("MNPT", "tail", "t3", "tail_source", "1e-06"))
    add("tail current from vbn, a line stage's bias: the pump's gain follows the line's current at every corner, where "
        "a tail from t3 alone gave 25 uA at ss and 45 uA at ff", nmos("MNPS", "tail_source", "vbn", "vss", STARVE_N, "0.26u"))
    add("holds the tail at vdd while the window is shut: the tap that rose first there recharged it from its own "
        "diode, 40 ps of lock at ff", pmos("MPPT", "tail", "t3", "vdd", "3e-07"))
    add("equal diode loads split the tail evenly while t1 and t9 are both high; wide, so that their drains "
        "stay above the tail", pmos("MPPA", "pull_diode", "pull_diode", "vdd", "4e-06", "0.2u"),
        pmos("MPPB", "push_diode", "push_diode", "vdd", "4e-06", "0.2u"))
    add("1 uA bleeds keep both diodes on, so the mirrors' idle currents cancel",
        nmos("MNBA", "pull_diode", "vdd", "vss", "1.5e-07", "8u"), nmos("MNBB", "push_diode", "vdd", "vss", "1.5e-07", "8u"))
    add("t9's share pushes; 1.15 times the pull mirror, as the pull's NMOS mirror still gains about as much "
        "with vcp above its diode", pmos("MPPO", "vcp", "push_diode", "vdd", "4.6e-06", "0.2u"))
    add("t1's share pulls through a second mirror", pmos("MPPX", "pull_mirror", "pull_diode", "vdd", "4e-06", "0.2u"),
        nmos("MNPM", "pull_mirror", "pull_mirror", "mirror_source", "2e-06", "0.2u"),
        nmos("MNPO", "vcp", "pull_mirror", "pull_source", "2e-06", "0.2u"))
    add("10 kohm under each side of the NMOS mirror: its gain grows with vcp above its diode (1.2 to 1.7 at 0.75 V, "
        "about 1 at 0.35 V, at ss), so the pull's excess moved the lock with the corner",
        rppd("RPM", "mirror_source", "vss", "5e-07", "1.9e-05"), rppd("RPO", "pull_source", "vss", "5e-07", "1.9e-05"))
    add("600 fF: 300 fF left the loop in a limit cycle of +-25 ps at ff", cmim("CP1", "vcp", "vss", "1.98e-05", "1.98e-05"))
    add("1 kohm and 100 fF take the stages' kicks off the pump; 10 kohm put a pole inside the loop that set it "
        "ringing at ff", rppd("RP", "vcp", "vctrl", "5e-07", "1.9e-06"))
    add("", cmim("CP2", "vctrl", "vss", "8e-06", "8e-06"))

    # CODE COMPLEMENTS
    add("each sized to its bit's gate load, so that a pass gate is never half on while the code changes: "
        "a slow complement on the quadrant bits shorted two taps for 150 ps and shifted the mixing node")
    for bit, (wn, wp) in enumerate([("3e-07", "6e-07"), ("4e-07", "8e-07"), ("6e-07", "1.2e-06"), ("1e-06", "2e-06"),
                                    ("2e-06", "4e-06"), ("2e-06", "4e-06")]):
        add("", inverter(f"C{bit}", f"phase{bit}b", f"phase{bit}", wn, wp))

    # QUADRANT MULTIPLEXERS
    # Tree A carries t1 and t5, tree B t3 and t7, so the tap that two neighbouring quadrants share stays
    # on one tree across their change and only the sixteenth unit moves.
    add("tree A's select: phase5 exclusive-or phase4, t1 in quadrants 0 and 3, t5 in 1 and 2",
        gate_pair("SA0", "phase5", "select_a", "phase4b", "phase4", *TREE),
        gate_pair("SA1", "phase5b", "select_a", "phase4", "phase4b", *TREE),
        gate_pair("SB0", "phase5b", "select_ab", "phase4b", "phase4", *TREE),
        gate_pair("SB1", "phase5", "select_ab", "phase4", "phase4b", *TREE))
    add("one pass gate a tap, so that every tap carries the same load",
        gate_pair("GA1", "t1", "tree_a", "select_ab", "select_a", *TREE),
        gate_pair("GA5", "t5", "tree_a", "select_a", "select_ab", *TREE),
        gate_pair("GB3", "t3", "tree_b", "phase5b", "phase5", *TREE),
        gate_pair("GB7", "t7", "tree_b", "phase5", "phase5b", *TREE))
    add("buffers keep the legs' load off the taps; strong, as their load moves with the code",
        inverter("QA", "buffer_a", "tree_a", "3e-06", "4.4e-06"), inverter("QB", "buffer_b", "tree_b", "3e-06", "4.4e-06"))
    add("the tap that its tree leaves goes to a copy of the tree's buffer, so every tap's load stays the same "
        "at every code: with t1 loaded in quadrants 0 and 3 only, the tap spacing moved by 10 ps with the quadrant",
        gate_pair("HA1", "t1", "spare_a", "select_a", "select_ab", *TREE),
        gate_pair("HA5", "t5", "spare_a", "select_ab", "select_a", *TREE),
        gate_pair("HB3", "t3", "spare_b", "phase5", "phase5b", *TREE),
        gate_pair("HB7", "t7", "spare_b", "phase5b", "phase5", *TREE),
        inverter("QSA", "spare_buffer_a", "spare_a", "3e-06", "4.4e-06"),
        inverter("QSB", "spare_buffer_b", "spare_b", "3e-06", "4.4e-06"))

    # INTERPOLATOR LEGS
    add("the legs' own copy of the line's bias, floor included: on vbp and vbn their kicks set the loop "
        "ringing at ff", nmos("MNBL", "vbpl", "vctrl", "vss", STARVE_N, "0.26u"),
        nmos("MNFL", "vbpl", "vdd", "vss", "5e-07", "4u"), pmos("MPBL", "vbpl", "vbpl", "vdd", STARVE_P, "0.26u"),
        pmos("MPBNL", "vbnl", "vbpl", "vdd", STARVE_P, "0.26u"), nmos("MNBNL", "vbnl", "vbnl", "vss", STARVE_N, "0.26u"))
    add("100 fF holds vbpl against the legs' kicks, which reach vctrl through MNBL", cmim("CBPL", "vbpl", "vdd", "8e-06", "8e-06"))

    def leg(name, source, weight):
        return [pmos(f"MPS{name}", f"leg_p{name}", "vbpl", "vdd", LEG_STARVE_P, "0.26u", weight),
                pmos(f"MP{name}", "mix", source, f"leg_p{name}", LEG_P, m=weight),
                nmos(f"MN{name}", "mix", source, f"leg_n{name}", LEG_N, m=weight),
                nmos(f"MNS{name}", f"leg_n{name}", "vbnl", "vss", LEG_STARVE_N, "0.26u", weight)]

    # Tree A holds the lower tap in even quadrants and the upper one in odd quadrants, so a leg is on
    # tree B when its weight bit differs from phase4.
    for bit in range(4):
        weight = 1 << bit
        add(f"leg of weight {weight}: its select is phase{bit} exclusive-or phase4, from small pass gates, as "
            "they drive only the leg switches' gates",
            gate_pair(f"S{bit}A", f"phase{bit}", f"select{bit}", "phase4b", "phase4", "3e-07", "6e-07"),
            gate_pair(f"S{bit}B", f"phase{bit}b", f"select{bit}", "phase4", "phase4b", "3e-07", "6e-07"),
            gate_pair(f"S{bit}C", f"phase{bit}b", f"select{bit}b", "phase4b", "phase4", "3e-07", "6e-07"),
            gate_pair(f"S{bit}D", f"phase{bit}", f"select{bit}b", "phase4", "phase4b", "3e-07", "6e-07"),
            gate_pair(f"L{bit}A", "buffer_a", f"leg{bit}", f"select{bit}b", f"select{bit}", "3e-07", "6e-07", weight),
            gate_pair(f"L{bit}B", "buffer_b", f"leg{bit}", f"select{bit}", f"select{bit}b", "3e-07", "6e-07", weight),
            leg(f"LEG{bit}", f"leg{bit}", weight))
    add("sixteenth unit always on the lower tap: tree A in even quadrants, tree B in odd ones",
        gate_pair("LUA", "buffer_a", "legu", "phase4b", "phase4", "3e-07", "6e-07"),
        gate_pair("LUB", "buffer_b", "legu", "phase4", "phase4b", "3e-07", "6e-07"),
        leg("LEGU", "legu", 1))
    add("the legs are starved by the line's own bias, so the mixing node moves at a fixed fraction of a "
        "volt per period at every corner and rate; its swing stays inside the rails, so that every leg "
        "acts as a current source for the whole period and the crossing moves a sixteenth of a quarter "
        "period per code. 65 fF with the legs' drains: about 0.9 V of swing at codes 16 q and 0.45 V at "
        "16 q + 8", cmim("CMIX", "mix", "vss", "6.5e-06", "6.5e-06"))

    # DUTY-CYCLE CORRECTOR
    add("ck and ckb averaged by two 2 ns sections each, which leave about 10 mV of ripple at the pair",
        rppd("RDA1", "ck", "avg1_ck", "5e-07", "1.9e-05"), cmim("CDA1", "avg1_ck", "vss", "1.15e-05", "1.15e-05"),
        rppd("RDA2", "avg1_ck", "avg_ck", "5e-07", "1.9e-05"), cmim("CDA2", "avg_ck", "vss", "1.15e-05", "1.15e-05"),
        rppd("RDB1", "ckb", "avg1_ckb", "5e-07", "1.9e-05"), cmim("CDB1", "avg1_ckb", "vss", "1.15e-05", "1.15e-05"),
        rppd("RDB2", "avg1_ckb", "avg_ckb", "5e-07", "1.9e-05"), cmim("CDB2", "avg_ckb", "vss", "1.15e-05", "1.15e-05"))
    add("transconductor: ck high too long pushes current into vduty",
        nmos("MNDA", "vduty", "avg_ckb", "duty_tail", "1e-06", "0.5u"),
        nmos("MNDB", "duty_mirror", "avg_ck", "duty_tail", "1e-06", "0.5u"),
        nmos("MNDT", "duty_tail", "vdd", "vss", "3e-07", "2u"),
        pmos("MPDM", "duty_mirror", "duty_mirror", "vdd", "1e-06", "0.5u"),
        pmos("MPDO", "vduty", "duty_mirror", "vdd", "1e-06", "0.5u"))
    add("1 pF integrates that current", cmim("CDO", "vduty", "vss", "2.6e-05", "2.6e-05"))
    add("the legs' currents leave the mixing node's mean free, so a weak inverter from vduty sets it: a high "
        "vduty lowers the mean and shortens ck's high time; long devices keep its load on the node small",
        nmos("MNTR", "mix", "vduty", "vss", "1e-06", "1u"), pmos("MPTR", "mix", "vduty", "vdd", "2e-06", "1u"))

    # MIXING NODE RESTORE
    # A resistor from square back to the node held its mean, but its current turned at the crossing and
    # pushed the node towards the trip before the upper phase's legs had switched, so the crossing of code
    # 16 q came about 95 ps early and the steps bowed inside each quadrant. The restoring leg turns a line
    # stage's delay after square instead, about a quarter period after the crossing at every corner and rate.
    add("copy of a line stage on the legs' bias: delays square by about an eighth of a period",
        pmos("MPSRS", "restore_p", "vbpl", "vdd", STARVE_P, "0.26u"),
        pmos("MPRS", "restore_in", "square", "restore_p", LINE_P),
        nmos("MNRS", "restore_in", "square", "restore_n", LINE_N),
        nmos("MNSRS", "restore_n", "vbnl", "vss", STARVE_N, "0.26u"))
    add("restoring leg, eight units: its mean current holds the node's mean and clears a code change's charge "
        "within about a period; ten bent the steps at tt to 22.4 ps, six left 21.7 ps at slow and cold",
        pmos("MPSRL", "restore_lp", "vbpl", "vdd", LEG_STARVE_P, "0.26u", RESTORE_WEIGHT),
        pmos("MPRL", "mix", "restore_in", "restore_lp", LEG_P, m=RESTORE_WEIGHT),
        nmos("MNRL", "mix", "restore_in", "restore_ln", LEG_N, m=RESTORE_WEIGHT),
        nmos("MNSRL", "restore_ln", "vbnl", "vss", LEG_STARVE_N, "0.26u", RESTORE_WEIGHT))

    # SPLIT INTO CK AND CKB
    add("first squaring inverter, small: its Miller current loads the mixing node by up to 120 uA at 3 um by "
        "9 um; with no resistor to drive, 2 um by 6 um swings square fully at slow and cold",
        inverter("S", "square", "mix", "2e-06", "6e-06"))
    add("second squaring inverter drives the split stage's latch", inverter("E", "even", "square", "4e-06", "8e-06"))
    add("inverting branch", inverter("X", "inverted", "even", "3e-06", "6.6e-06"))
    add("pass gate: one inverter's delay, no inversion", gate_pair("T", "even", "passed", "vdd", "vss", "3e-06", "6.6e-06"))
    add("cross-coupled pair pulls the branches into step", inverter("KA", "passed", "inverted", "1e-06", "2.2e-06"),
        inverter("KB", "inverted", "passed", "1e-06", "2.2e-06"))
    add("drives 80 fF of slicer, flops and wire", inverter("OK", "ck", "inverted", "6e-06", "1.32e-05", m=1),
        inverter("OB", "ckb", "passed", "6e-06", "1.32e-05", m=1))
    add("cross-coupled pair at the outputs holds the skew at corners", inverter("LA", "ck", "ckb", "1.5e-06", "3.3e-06"),
        inverter("LB", "ckb", "ck", "1.5e-06", "3.3e-06"))
    return found


SYMBOLS = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
           "rppd": "sg13g2_pr/rppd.sym", "cmim": "sg13g2_pr/cap_cmim.sym"}
PINS = {"nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
        "rppd": {"P": (0, -30), "M": (0, 30)}, "cmim": {"P": (0, -30), "M": (0, 30)}}


def schematic():
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Written by xschem/draw_rx_clock.py from its device list; edit the script, not this file} "
             "-400 -100 0 0 0.2 0.2 {}"]
    for index, (kind, name) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")
    label = 0
    column, row = 0, 600
    for item in devices():
        if item[0] == "text":
            if item[1]:
                lines.append(f"T {{{item[1]}}} {column + 40} {row - 60} 0 0 0.15 0.15 {{}}")
            continue
        kind, name, nodes, params = item
        model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}.get(kind)
        attributes = f"name={name} {params}" + (f" model={model} spiceprefix=X" if model else "")
        lines.append(f"C {{{SYMBOLS[kind]}}} {column} {row} 0 0 {{{attributes}}}")
        for pin, (dx, dy) in PINS[kind].items():
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{lab_pin.sym}} {column + dx} {row + dy} 0 {flip} {{name=l{label} lab={nodes[pin]}}}")
        column += 300
        if column > 2100:
            column, row = 0, row + 200
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("rx_clock.sch")
    target.write_text(schematic())
