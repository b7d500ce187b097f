import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pclk_core

# SWITCH BANK
# Left to right in the order of the gate ports, as in the 4-step's table. xm5r returns T4's
# leakage from vdd: an nMOS held off with its gate and source on T4. xm7's slot keeps T6's strap
# one Metal2 space from the wider port of T7, which has a single strip.
SWITCHES = [
    # name,  kind,   w,      l,       ng, gate,  other side, slot um, inner side
    ("xm1",  "nmos", "2u",   "0.13u", 1,  "g1",  "vss",      1.35),
    ("xm2",  "nmos", "3.5u", "0.13u", 1,  "g2",  "t1",       0),
    ("xm3",  "nmos", "4.2u", "0.13u", 1,  "g3",  "t2",       0),
    ("xm4",  "nmos", "14u",  "0.13u", 2,  "g4",  "t3",       0),
    ("xm5",  "nmos", "23u",  "0.35u", 3,  "g5",  "t4",       0),
    ("xm5r", "nmos", "56u",  "0.35u", 6,  "t4",  "vdd",      0,       "t4"),
    ("xm6",  "pmos", "53u",  "0.13u", 6,  "g6b", "t5",       0),
    ("xm7",  "pmos", "12u",  "0.13u", 2,  "g7b", "t6",       1.4),
    ("xm8",  "pmos", "6u",   "0.13u", 1,  "g8b", "t7",       0),
    ("xm9",  "pmos", "4u",   "0.13u", 1,  "g9b", "vdd",      0),
]

# DRIVER CHAINS
# The first stage of every chain is pclk_chain_first at its defaults. Chains 1 to 5 are of the
# pclk_chain_n kind (stage f), chains 6 to 9 of the pclk_chain_p kind (stages b and c).
FIRST = ((1.0, 0.13), (0.3, 1.0))


def chain_n(index, wfn, wfp, lfp=0.13):
    return {"index": index, "stages": {"a": FIRST, "f": ((wfn, 0.13), (wfp, lfp))}}


def chain_p(index, wcp, wcn, lcn=0.13, wbp=0.3, lbp=0.13):
    return {"index": index, "stages": {"a": FIRST, "b": ((0.5, 0.13), (wbp, lbp)),
                                       "c": ((wcp, 0.13), (wcn, lcn))}}


CHAINS = [
    chain_n(1, 1.0, 0.3, 0.5),
    chain_n(2, 0.6, 0.3, 0.18),
    chain_n(3, 0.65, 0.3, 0.18),
    chain_n(4, 1.4, 0.4, 0.18),
    chain_n(5, 3.2, 0.85),
    chain_p(6, 5.3, 0.6, 0.25),
    chain_p(7, 1.3, 0.3, lbp=0.18),
    chain_p(8, 0.8, 0.3, lbp=0.18),
    chain_p(9, 2.0, 0.3, 0.5),
]

# PRECHARGE
# T4's pair stands across the well edge, so its tank line is one. T5's two devices each have
# their own line, which the channel joins. The footer is a stack of two, joined on a track.
PRECHARGE = [
    # name,    kind,   w,      l,       ng, gate,   source, drain,    group
    ("xs1",    "nmos", "4u",   "0.13u", 1,  "on",   "t1",   "tap1",   "row"),
    ("xs2",    "nmos", "4u",   "0.13u", 1,  "on",   "t2",   "tap2",   "row"),
    ("xs3",    "nmos", "16u",  "0.5u",  2,  "on",   "t3",   "tap3",   "row"),
    ("xs5n",   "nmos", "16u",  "0.5u",  2,  "on",   "t5",   "tap5",   "row"),
    ("xs4n",   "nmos", "16u",  "0.5u",  2,  "on",   "t4",   "tap4",   "row"),
    ("xs4p",   "pmos", "4u",   "0.5u",  1,  "preb", "t4",   "tap4",   "row"),
    ("xs5p",   "pmos", "8u",   "0.5u",  1,  "preb", "t5",   "tap5",   "row"),
    ("xs6",    "pmos", "16u",  "0.5u",  2,  "preb", "t6",   "tap6",   "row"),
    ("xs7",    "pmos", "8u",   "0.5u",  1,  "preb", "t7",   "tap7",   "row"),
    ("xhead",  "pmos", "128u", "0.13u", 16, "vss",  "vdd",  "top",    "row"),
    ("xinv2p", "pmos", "1u",   "0.5u",  1,  "preb", "vdd",  "on",     "row"),
    ("xinv1p", "pmos", "1u",   "0.13u", 1,  "pre",  "vdd",  "preb",   "row"),
    ("xfoot1", "nmos", "16u",  "0.13u", 4,  "on",   "vss",  "foot",   "side"),
    ("xfoot2", "nmos", "16u",  "0.13u", 4,  "on",   "foot", "bottom", "side"),
    ("xinv2n", "nmos", "1u",   "0.13u", 1,  "preb", "vss",  "on",     "side"),
    ("xinv1n", "nmos", "0.5u", "0.13u", 1,  "pre",  "vss",  "preb",   "side"),
]
TRACKS = ["pre", "on", "preb", "vss", "foot", "bottom", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6",
          "tap7", "top"]

# LADDER
# 61 matched units in one row, 12 below tap 1 and 7 in every other segment. Neighbours join at
# alternate ends, so each unit's ends are named in turn. xr1_1 and xr8_7 are the shortened ends.
SEGMENTS = [12, 7, 7, 7, 7, 7, 7, 7]
SHORTENED = {"xr1_1": "1.02u", "xr8_7": "1.82u"}


def ladder_units():
    names = []
    for segment, count in enumerate(SEGMENTS, start=1):
        names += [f"xr{segment}_{unit}" for unit in range(1, count + 1)]
    nodes = ["bottom"]
    for segment, count in enumerate(SEGMENTS, start=1):
        nodes += [f"n{segment}_{unit}" for unit in range(1, count)]
        nodes.append(f"tap{segment}" if segment < len(SEGMENTS) else "top")
    units = []
    for index, name in enumerate(names):
        first, second = nodes[index], nodes[index + 1]
        lower, upper = (first, second) if index % 2 == 0 else (second, first)
        units.append((name, SHORTENED.get(name, "2u"), lower, upper))
    return units


LADDER = {"width": "3u", "dummy": "2u", "pitch": 4.0, "segments": ladder_units()}

# TANKS
# Fourteen 68.61 um units, each tank a column of two.
ARRAY = {"side": "68.61u", "units": 2, "tanks": ["t1", "t2", "t3", "t4", "t5", "t6", "t7"],
         "upright": True}

PLAN = {
    "name": "pclk8_core",
    "prefix": "pclk8",
    "arrangement": "strip",
    "array": ARRAY,
    "chains": CHAINS,
    "switches": SWITCHES,
    "precharge": PRECHARGE,
    "ladder": LADDER,
    "tracks": TRACKS,
    "gates": ["g1", "g2", "g3", "g4", "g5", "g6b", "g7b", "g8b", "g9b"],
    "tanks": ARRAY["tanks"],
    "enables": ["en1", "en2", "en3", "en4", "en5", "en6", "en7", "en8", "en9"],
}

if __name__ == "__main__":
    pclk_core.assemble(PLAN)
