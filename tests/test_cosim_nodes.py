"""Digital and analog node names of the co-simulation netlists in spice/."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COSIM_NETLISTS = [ROOT / "spice" / name for name in ("logic_cosim.spice", "sequencer_cosim.spice")]
NAME_FAULT = ROOT / "tests" / "faults" / "cosim_node_names.patch"

# which bracketed node lists of an XSPICE instance are digital, by model type
DIGITAL_LISTS = {"adc_bridge": (1,), "dac_bridge": (0,), "d_cosim": None}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {line}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def node_names(text):
    """Digital and analog node names of each subckt, lower case as ngspice reads them."""
    lines = logical_lines(text)
    models = {}
    for line in lines:
        found = re.match(r"\.model\s+(\S+)\s+(\w+)", line, re.I)
        if found:
            models[found.group(1).lower()] = found.group(2).lower()

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = subckts.setdefault(words[1].lower(), {"digital": set(), "analog": set(words[2:])})
            continue
        if head == ".ends":
            current = None
            continue
        if current is None or head.startswith("."):
            continue
        if head.startswith("a"):
            lists = [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]
            model = line.rsplit(None, 1)[-1].lower()
            if model not in models or models[model] not in DIGITAL_LISTS:
                raise ValueError(f"{words[0]}: model {model} of no known type")
            digital = DIGITAL_LISTS[models[model]]
            for index, group in enumerate(lists):
                side = "digital" if digital is None or index in digital else "analog"
                current[side].update(group)
        elif head.startswith("x"):
            current["analog"].update(word for word in words[1:-1] if "=" not in word)
        elif head[0] in "rcvil":
            current["analog"].update(words[1:3])
        else:
            raise ValueError(f"{words[0]}: device of no known kind")
    return {name: {side: {node.lower() for node in nodes} for side, nodes in sides.items()}
            for name, sides in subckts.items()}


def shared_names(path):
    shared = {name: sorted(sides["digital"] & sides["analog"]) for name, sides in node_names(path.read_text()).items()}
    return {name: nodes for name, nodes in shared.items() if nodes}


@pytest.mark.parametrize("path", COSIM_NETLISTS, ids=lambda path: path.name)
def test_no_digital_node_shares_an_analog_name(path):
    # a bridge whose two sides share a name is one node, and its 1s read as unknown (half the supply)
    sides = node_names(path.read_text())
    assert sides, f"{path} holds no subckt"
    assert all(nodes["digital"] for nodes in sides.values()), f"{path}: a subckt with no digital node"
    assert shared_names(path) == {}


def test_a_shared_name_is_found(tmp_path):
    copy = tmp_path / "spice"
    copy.mkdir()
    shutil.copy(ROOT / "spice" / "logic_cosim.spice", copy)
    # git apply, because the clone already needs git and patch is not installed everywhere
    subprocess.run(["git", "apply", str(NAME_FAULT)], cwd=tmp_path, check=True)
    found = shared_names(copy / "logic_cosim.spice")
    assert found == {"logic_cosim": ["en_d"]}


def test_an_unknown_model_fails():
    text = ".subckt cell A B\na1 [A] [b_d] odd\n.model odd d_buffer\n.ends cell\n"
    with pytest.raises(ValueError, match="no known type"):
        node_names(text)
