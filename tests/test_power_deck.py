import re
from pathlib import Path

import pytest

import power_window

ROOT = Path(__file__).resolve().parents[1]
PLL = ROOT / "spice/pll.sp"
DECK = ROOT / "benches/power.sp"
LOADS = {"cclkout", "cfb"}  # testbench loads on clkout and fb, outside the pll cell


def statements(path):
    """Lines of a SPICE file with comments dropped and continuations joined, in lower case."""
    joined = []
    for line in path.read_text().splitlines():
        line = re.split(r"\s[;$](?:\s|$)", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def pll_cell():
    ports, body, inside = None, [], False
    for line in statements(PLL):
        words = line.split()
        if words[:2] == [".subckt", "pll"]:
            ports, inside = words[2:], True
        elif inside and words[0].startswith(".ends"):
            return ports, body
        elif inside:
            body.append(words)
    pytest.fail(f"no complete pll subcircuit in {PLL}")


def deck_top():
    """Element and dot lines of the deck outside subcircuits and the control block. The title line
    is skipped."""
    top, skip = [], None
    for line in statements(DECK)[1:]:
        words = line.split()
        if words[0] in (".subckt", ".control"):
            skip = ".ends" if words[0] == ".subckt" else ".endc"
        elif skip and words[0].startswith(skip):
            skip = None
        elif not skip:
            top.append(words)
    return top


def instances(lines):
    """Subcircuit instances by name as (nodes, cell), parameters dropped."""
    found = {}
    for words in lines:
        if words[0].startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (names[:-1], names[-1])
    return found


def capacitors(lines):
    return {words[0]: words[1:] for words in lines if words[0].startswith("c")}


def sources(lines):
    return {words[0]: words[1:] for words in lines if words[0].startswith("v")}


def control_lines():
    lines, inside = [], False
    for line in statements(DECK):
        if line.startswith(".control"):
            inside = True
        elif line.startswith(".endc"):
            inside = False
        elif inside:
            lines.append(line)
    return lines


# INSTANCES AND WIRES

def test_pll_cell_has_blocks_and_wires():
    ports, body = pll_cell()
    assert ports[:2] == ["vdd", "vss"]
    assert len(instances(body)) == 8
    assert capacitors(body)


def supply_nets():
    """Each block's supply net in the deck, keyed by instance."""
    ports, body = pll_cell()
    deck = instances(deck_top())
    nets = {}
    for name, (nodes, _) in instances(body).items():
        if "vdd" in nodes and name in deck and len(deck[name][0]) == len(nodes):
            nets[name] = deck[name][0][nodes.index("vdd")]
    return nets


def test_blocks_are_wired_as_in_the_pll_cell():
    ports, body = pll_cell()
    supplies = supply_nets()
    expected = {}
    for name, (nodes, cell) in instances(body).items():
        mapped = ["0" if node == "vss" else supplies.get(name, node) if node == "vdd" else node for node in nodes]
        expected[name] = (mapped, cell)
    assert instances(deck_top()) == expected


def test_wire_capacitors_match_the_pll_cell():
    _, body = pll_cell()
    expected = {name: ["0" if node == "vss" else node for node in words]
                for name, words in capacitors(body).items()}
    deck = {name: words for name, words in capacitors(deck_top()).items() if name not in LOADS}
    assert deck == expected


def test_loads_sit_on_pll_ports():
    ports, _ = pll_cell()
    loads = {name: words for name, words in capacitors(deck_top()).items() if name in LOADS}
    assert set(loads) == LOADS
    assert all(words[0] in ports and words[1] == "0" for words in loads.values())


# SUPPLIES

def test_every_block_supply_has_its_own_sense_source():
    supplies = supply_nets()
    _, body = pll_cell()
    powered = {name for name, (nodes, _) in instances(body).items() if "vdd" in nodes}
    assert set(supplies) == powered
    assert len(set(supplies.values())) == len(supplies)
    feeds = {words[1]: (name, words) for name, words in sources(deck_top()).items() if words[0] == "vdd_pll"}
    for instance, net in supplies.items():
        assert net != "vdd_pll", f"{instance} sits on vdd_pll with no sense source"
        assert net in feeds, f"{instance} is fed from {net}, which no source from vdd_pll drives"
        name, words = feeds[net]
        assert name == f"vsense_{instance[1:]}"
        assert words[2:] == ["0"]


def test_only_the_sense_sources_and_vpll_touch_vdd_pll():
    touching = {words[0] for words in deck_top() if not words[0].startswith(".") and "vdd_pll" in words[1:]}
    senses = {name for name in sources(deck_top()) if name.startswith("vsense_")}
    assert touching == senses | {"vpll"}


def test_post_script_reads_every_sense_source():
    senses = {name.removeprefix("vsense_") for name in sources(deck_top()) if name.startswith("vsense_")}
    assert senses == set(power_window.BLOCKS)
    written = next(line for line in control_lines() if line.startswith("wrdata"))
    for block in power_window.BLOCKS:
        assert f"i(vsense_{block})" in written.split()


# START AND PROBES

def test_initial_conditions_and_probes_reach_deck_nets():
    top = deck_top()
    nets = {node for nodes, _ in instances(top).values() for node in nodes}
    nets |= {node for words in top if words[0][0] in "crv" for node in words[1:3]}
    names = set(instances(top))
    ic = [word for words in top if words[0] == ".ic" for word in words[1:]]
    assert ic
    written = next(line for line in control_lines() if line.startswith("wrdata")).split()[2:]
    probes = [word for word in ic + written if word.startswith("v(")]
    for probe in probes:
        node = re.match(r"v\(([^)]+)\)", probe).group(1)
        if "." in node:
            assert node.split(".")[0] in names, f"{probe} names no instance of the deck"
        else:
            assert node in nets, f"{probe} names no net of the deck"


# START POINT SEARCH

def parameters():
    found = {}
    for words in deck_top():
        if words[0] == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                found[name] = value
    return found


def test_search_aims_at_the_post_scripts_frequency():
    targets = [line.split("=")[1] for line in control_lines() if re.match(r"let\s+target\s*=", line)]
    assert len(targets) == 1
    assert float(targets[0]) == power_window.OUTPUT_FREQUENCY


def test_vctrl_and_vc1_start_at_the_searched_point():
    assert "vstart" in parameters()
    ic = [word for words in deck_top() if words[0] == ".ic" for word in words[1:]]
    assert "v(vctrl)={vstart}" in ic
    assert "v(vc1)={vstart}" in ic


def test_pump_is_off_while_searching_and_on_in_the_window():
    assert "pump_on" in parameters()
    level = sources(deck_top())["vpump_en"]
    assert "pump_on" in " ".join(level[2:])
    feed = next(words for words in deck_top() if words[0] == "rpump_en")
    assert feed[1:3] == [level[0], "pump_en"]

    lines = control_lines()
    first_try = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    window = lines.index("run")
    written = next(index for index, line in enumerate(lines) if line.startswith("wrdata"))
    pump = [(index, line.split("=")[1].strip()) for index, line in enumerate(lines)
            if re.match(r"alterparam\s+pump_on\s*=", line)]
    assert [value for index, value in pump if index < first_try][-1] == "0"
    assert [value for index, value in pump if index < window][-1] == "1"
    assert first_try < window < written


def test_start_file_holds_what_the_post_script_reads(tmp_path):
    names = [re.match(r"echo\s+(\w+)\s*=", line).group(1) for line in control_lines()
             if "power_start.txt" in line and line.startswith("echo")]
    path = tmp_path / "power_start.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in zip(names, ("0.3101", "4.7512E+09", "3"))))
    values = power_window.start_point(path)
    assert values == {"start_vctrl_v": 0.3101, "start_ghz": pytest.approx(4.7512), "start_tries": 3}


def test_no_start_file_fails(tmp_path):
    with pytest.raises(power_window.MeasureError, match="no start point"):
        power_window.start_point(tmp_path / "power_start.txt")
