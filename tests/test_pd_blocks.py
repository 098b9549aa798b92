from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"supply_bias", "supply_dac", "supply_timing", "supply_stretch"}


def elements(lines):
    """Instances and capacitors as (name, nodes and model), with every block supply read as vdda and ground as vss."""
    found = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "xc":
            continue
        nodes = ["vdda" if word in SUPPLIES else "vss" if word == "0" else word for word in words[1:]]
        found.add((words[0], tuple(nodes)))
    return found


def core_lines():
    text = (ROOT / "cells/cedtick_core.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(text) if line.lower().startswith(".subckt cedtick_core"))
    end = next(index for index, line in enumerate(text) if index > start and line.lower().startswith(".ends"))
    return text[start + 1:end]


def test_pd_blocks_wired_as_the_core():
    deck = (ROOT / "bench/pd_blocks.sp").read_text().splitlines()[1:]
    bench = {element for element in elements(deck) if element[0] != "xload"}
    assert bench == elements(core_lines())
