import argparse
import math
import os
import random
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from best_tail.bench import read_figure
from best_tail.netlist import DEVICES, MODELS, PORTS, REFERENCE_SEGMENTS, SWING_COPY

ROOT = Path(__file__).resolve().parent.parent
SWING_V = 0.3
# An output that should be high must stand this far above its complement
LOGIC_MARGIN_V = 0.05
SIZE_PARAMS = {"tail": "tail_{}", "load": "load_{}", "pair": "{}_upper", "lower": "{}_lower", "hold": "{}_hold"}
# The tree's own pair sizes and the level that each takes its parameters from
LEVELS = {"pair": "upper", "lower": "lower", "hold": "hold"}
# The vector sweep moves every input from one vector's level to the next over half a step and
# holds it over the other half, in this many points a vector
POINTS_PER_VECTOR = 20
# Set-up sweep of an input whose held state must be set first: the input high, falling to low, held
# while the other inputs move (0.4 to 0.5), then rising from -0.5 V to 0.5 V (0.5 to 1.5)
SETUP_SWEEP = "0, 0.5, 0.25, 0.5, 0.4, -0.5, 0.5, -0.5, 1.5, 0.5"
HOLD_SWEEP = "0, 0, 0.4, 0, 0.5, 1, 1.5, 1"
# Plain balanced sweeps end at +-0.3 V. A unity-gain point further out leaves a margin under
# 0.12 V for any driver that swings 0.42 V or less, so such a row fails whether or not it is seen.
BALANCED_SWEEP_V = 0.3


class TreeError(Exception):
    pass


@dataclass(frozen=True)
class Tree:
    cell: str
    inputs: tuple  # signal inputs, each with its complement NAME_N
    outputs: tuple  # true output, complement
    devices: tuple  # (name, kind, size, drain, gate, source, bulk), as the cell table
    vectors: tuple  # ({input: 0 or 1}, expected true output), in sweep order
    driver: tuple  # (input that a driver passes to its true output, {held input: level})
    sensitize: dict  # input: {held input: level} that lets it steer the output
    lower: tuple  # (lower input, device on when it is 1, device on when it is 0)
    upper: dict  # lower input's level: (steering signal, device on when it is 1, device on when 0), or None
    setup: dict = None  # input: {held input: level} that sets the state before its balanced sweep
    regenerative: tuple = ()  # inputs whose transfer jumps, judged on NM alone

    @property
    def ports(self):
        return PORTS.get(self.cell) or [name for pin in self.inputs for name in (pin, f"{pin}_N")] + list(self.outputs) + ["VDD", "VSS", "VRFN", "VRFP"]


def _vectors(inputs, logic, order=None):
    order = order or [dict(zip(inputs, bits)) for bits in _bits(len(inputs))]
    return tuple((state, int(logic(state))) for state in order)


def _bits(count):
    return [tuple((index >> (count - 1 - place)) & 1 for place in range(count)) for index in range(2 ** count)]


# The latch's vectors run in this order so that each hold vector keeps the state of the one before;
# the DC sweep starts every step from the last solution, as a slow input would
LATCH_ORDER = (
    ({"D": 1, "CLK": 1}, 1), ({"D": 1, "CLK": 0}, 1), ({"D": 0, "CLK": 0}, 1),
    ({"D": 0, "CLK": 1}, 0), ({"D": 0, "CLK": 0}, 0), ({"D": 1, "CLK": 0}, 0),
)

TREES = {
    "mcml_and2_x1": Tree(
        "mcml_and2_x1", ("A", "B"), ("Y", "Y_N"), tuple(DEVICES["mcml_and2_x1"]),
        _vectors(("A", "B"), lambda s: s["A"] and s["B"]),
        ("A", {"B": 1}), {"A": {"B": 1}, "B": {"A": 1}},
        ("B", "MB", "MBN"), {1: ("A", "MA", "MAN"), 0: None},
    ),
    "mcml_xor2_x1": Tree(
        "mcml_xor2_x1", ("A", "B"), ("Y", "Y_N"), tuple(DEVICES["mcml_xor2_x1"]),
        _vectors(("A", "B"), lambda s: s["A"] ^ s["B"]),
        ("A", {"B": 0}), {"A": {"B": 0}, "B": {"A": 0}},
        ("B", "MB", "MBN"), {1: ("A", "MA1", "MAN1"), 0: ("A", "MA0", "MAN0")},
    ),
    "mcml_mux2_x1": Tree(
        "mcml_mux2_x1", ("A0", "A1", "S"), ("Y", "Y_N"), tuple(DEVICES["mcml_mux2_x1"]),
        _vectors(("A0", "A1", "S"), lambda s: s["A1"] if s["S"] else s["A0"]),
        ("A0", {"A1": 0, "S": 0}), {"A0": {"A1": 0, "S": 0}, "A1": {"A0": 0, "S": 1}, "S": {"A0": 0, "A1": 1}},
        ("S", "MS", "MSN"), {1: ("A1", "M1", "M1N"), 0: ("A0", "M0", "M0N")},
    ),
    "mcml_latch_x1": Tree(
        "mcml_latch_x1", ("D", "CLK"), ("Q", "Q_N"), tuple(DEVICES["mcml_latch_x1"]),
        LATCH_ORDER,
        ("D", {"CLK": 1}), {"D": {"CLK": 1}, "CLK": {"D": 1}},
        ("CLK", "MC", "MCN"), {1: ("D", "MD", "MDN"), 0: ("Q", "MH", "MHN")},
        setup={"CLK": {"D": 0}}, regenerative=("CLK",),
    ),
}


# SIZES OF A DRAWN CELL

WIDEST_PAIR = ("1.99u", "0.26u", 2)


def widest(tree):
    """Every pair level of a tree at the widest pair of the grid."""
    sizes = {device[2] for device in tree.devices}
    return {level: WIDEST_PAIR for size, level in LEVELS.items() if size in sizes}


def committed_sizes(cell, root=ROOT):
    """The pair sizes and fingers of a drawn cell, or the widest of the grid for a cell not drawn yet."""
    from best_tail import sticks

    tree = TREES[cell]
    if not (Path(root) / "cells" / cell / f"{cell}.stick").is_file():
        return widest(tree)
    try:
        stick = sticks.load(Path(root), cell)
    except sticks.StickError as error:
        raise TreeError(f"cannot size {cell} from its stick diagram: {error}") from None
    sizes = {}
    for key, level in LEVELS.items():
        if level not in widest(tree):
            continue
        devices = [device for device in stick.devices.values() if device.size == key]
        if not devices:
            raise TreeError(f"the stick diagram of {cell} has no {key} device")
        device = devices[0]
        sizes[level] = (f"{device.w_um:g}u", f"{device.l_um:g}u", device.ng)
    return sizes


def size_params(sizes):
    return ".param " + " ".join(f"w_{level}={w} l_{level}={l} ng_{level}={ng}" for level, (w, l, ng) in sizes.items())


# NETLIST

def parametric_subcircuit(tree):
    """The tree with its sizes as parameters: the unit's tail_* and load_*, and *_upper and *_lower for its pairs."""
    lines = [f"* Written by best_tail.trees from the cell table", f".SUBCKT {tree.cell} " + " ".join(tree.ports)]
    for name, kind, size, *nets in tree.devices:
        if size not in SIZE_PARAMS:
            raise TreeError(f"device {name} of {tree.cell} has size {size}, which has no parameters")
        w, l, ng = (SIZE_PARAMS[size].format(key) for key in ("w", "l", "ng"))
        lines.append(f"X{name} {' '.join(nets)} {MODELS[kind]} w={{{w}}} l={{{l}}} ng={{{ng}}} m=1")
    return "\n".join(lines + [".ENDS", ""])


# DECK

def _node(port):
    return port.lower()


def _instance(tree, name, nets, supply="vdd 0"):
    missing = [port for port in tree.ports[:-4] if port not in nets]
    if missing:
        raise TreeError(f"instance {name} leaves {', '.join(missing)} of {tree.cell} unconnected")
    return f"{name} {' '.join(nets[port] for port in tree.ports[:-4])} {supply} vrfn vrfp {tree.cell}"


def _held(levels, prefix=""):
    nets = {}
    for pin, level in levels.items():
        nets[pin], nets[f"{pin}_N"] = ("high", "low") if level else ("low", "high")
    return nets


def _outputs(tree, prefix):
    return {tree.outputs[0]: f"{prefix}_{_node(tree.outputs[0])}", tree.outputs[1]: f"{prefix}_{_node(tree.outputs[1])}"}


def _device(tree, name):
    for device in tree.devices:
        if device[0] == name:
            return device
    raise TreeError(f"{tree.cell} has no device {name}")


def _net(net):
    # Ports of the cell are deck nodes of the same name, and inner nets are reached through the instance
    return _node(net) if net.upper() == net else f"xdut.{net}"


def _state_expression(tree, pin):
    corners = []
    for index, (state, _) in enumerate(tree.vectors):
        level = 1 if state[pin] else -1
        corners += [(max(0, index - 0.25), level), (index + 0.25, level)]
    return "pwl(v(vec), " + ", ".join(f"{x:g}, {y}" for x, y in corners) + ")"


def _upper_at(tree, vector):
    state, expected = vector
    entry = tree.upper.get(state[tree.lower[0]])
    if entry is None:
        return None
    signal, on_high, on_low = entry
    level = expected if signal == tree.outputs[0] else state[signal]
    return on_low if level else on_high  # the OFF device


def raw_figures(tree):
    """Names that the deck prints, each with its _defined flag where it may have no value."""
    names = []
    for index, _ in enumerate(tree.vectors):
        names += [f"out_{_node(port)}_{index}" for port in tree.outputs]
        names += [f"in_{_node(pin)}{suffix}_{index}" for pin in tree.inputs for suffix in ("", "_n")]
        names += [f"tail_{index}", f"off_lower_{index}"]
        if _upper_at(tree, tree.vectors[index]) is not None:
            names.append(f"off_upper_{index}")
    for pin in tree.inputs:
        names += [f"vug_pos_{_node(pin)}", f"vug_neg_{_node(pin)}"]
        if pin not in tree.regenerative:
            names += [f"av_{_node(pin)}", f"acm_{_node(pin)}", f"acm_{_node(pin)}_n"]
    return names + ["vrfn_bias", "vrfp_bias"]


def deck_text(tree, command, sizes=None):
    count = len(tree.vectors)
    sizes = sizes or widest(tree)
    lines = [
        f"{tree.cell} DC and small-signal bench, biased by mcml_bias, each input driven through two cells of its own kind, fan-out of four",
        "",
        f"* Written by {command}",
        "",
        "* PAIR DEVICE COPY SIZES",
        "* The defaults are the drawn cell's; the sizing loop alters them with each point's",
        size_params(sizes),
        "",
    ]
    lines += _fixture_lines()

    lines += ["* HELD LEVELS", "vhigh high 0 {vdd}", "vlow low 0 {vdd-0.3}", ""]

    lines += ["* VECTORS", f"* vvec steps through the {count} vectors, and each input's state is +1 where it is high", "vvec vec 0 dc 0"]
    for pin in tree.inputs:
        node = _node(pin)
        lines += [
            f"bstate_{node} state_{node} 0 v={_state_expression(tree, pin)}",
            f"bin_{node} in_{node} 0 v={{vdd}}-0.15+0.15*v(state_{node})",
            f"bin_{node}_n in_{node}_n 0 v={{vdd}}-0.15-0.15*v(state_{node})",
        ]
    lines.append("")

    lines += ["* DRIVERS", f"* Each input pair of the cell under test comes through two {tree.cell} that pass {tree.driver[0]}"]
    passing, held = tree.driver
    for pin in tree.inputs:
        node = _node(pin)
        nets = {passing: f"in_{node}", f"{passing}_N": f"in_{node}_n", **_held(held), tree.outputs[0]: f"drive_{node}", tree.outputs[1]: f"drive_{node}_n"}
        lines.append(_instance(tree, f"xdrive1_{node}", nets))
        nets = {passing: f"drive_{node}", f"{passing}_N": f"drive_{node}_n", **_held(held), tree.outputs[0]: node, tree.outputs[1]: f"{node}_n"}
        lines.append(_instance(tree, f"xdrive2_{node}", nets))
    lines.append("")

    dut = {port: _node(port) for port in tree.ports[:-4]}
    lines += ["* CELL UNDER TEST AND FAN-OUT OF FOUR", _instance(tree, "xdut", dut, "vdd dut_vss"), "vtail dut_vss 0 0"]
    for load in range(1, 5):
        nets = {passing: _node(tree.outputs[0]), f"{passing}_N": _node(tree.outputs[1]), **_held(held), **_outputs(tree, f"load{load}")}
        lines.append(_instance(tree, f"xload{load}", nets))
    lines.append("")

    lines += [
        "* OFF BRANCH COPIES",
        "* Each pair device has a copy held at its terminal voltages, whose current is the device's",
        "* when it is the OFF one. The extracted netlist renumbers devices, so no probe could read it.",
    ]
    for name in _pair_devices(tree):
        _, _, size, drain, gate, source, _ = _device(tree, name)
        kind = LEVELS[size]
        node = name.lower()
        lines += [
            f"ecopy_{node}_d copy_{node}_top 0 {_net(drain)} 0 1",
            f"vcopy_{node} copy_{node}_top copy_{node}_d 0",
            f"ecopy_{node}_g copy_{node}_g 0 {_net(gate)} 0 1",
            f"ecopy_{node}_s copy_{node}_s 0 {_net(source)} 0 1",
            f"xcopy_{node} copy_{node}_d copy_{node}_g copy_{node}_s 0 sg13_lv_nmos w={{w_{kind}}} l={{l_{kind}}} ng={{ng_{kind}}}",
        ]
    lines.append("")

    for pin in tree.inputs:
        node = _node(pin)
        prefix = f"bal_{node}"
        nets = {pin: f"{prefix}_{node}", f"{pin}_N": f"{prefix}_{node}_n", **_outputs(tree, prefix)}
        for other in tree.sensitize[pin]:
            nets[other], nets[f"{other}_N"] = f"{prefix}_{_node(other)}", f"{prefix}_{_node(other)}_n"
        lines += [
            f"* BALANCED COPY, INPUT {pin}",
            "* The input common mode and the held inputs are set to the drivers' measured levels in the control block",
            f"vcm_{node} cm_{node} 0 dc {{vdd-0.15}}",
        ]
        if _is_set_up(tree, pin):
            lines += [
                f"* A held state has two solutions, so one sweep sets it first: {pin} passes the set-up levels, falls",
                f"* to hold them, the held inputs move to oppose them, and {pin} then rises through the measured part",
                f"vsweep_{node} sweep_{node} 0 dc 0",
                f"bid_{node} id_{node} 0 v=pwl(v(sweep_{node}), {SETUP_SWEEP})",
            ]
        else:
            lines.append(f"vid_{node} id_{node} 0 dc 0")
        lines += [f"e{prefix}_p {prefix}_{node} cm_{node} id_{node} 0 0.5", f"e{prefix}_n {prefix}_{node}_n cm_{node} id_{node} 0 -0.5"]
        for other, level in tree.sensitize[pin].items():
            other_node = _node(other)
            if _is_set_up(tree, pin):
                for suffix in ("", "_n"):
                    source = f"{node}_{other_node}{suffix}"
                    lines += [
                        f"vlevel_{source}_0 level_{source}_0 0 dc {{vdd}}",
                        f"vlevel_{source}_1 level_{source}_1 0 dc {{vdd}}",
                        f"bhold_{source} {prefix}_{other_node}{suffix} 0 v=v(level_{source}_0) + (v(level_{source}_1) - v(level_{source}_0))*pwl(v(sweep_{node}), {HOLD_SWEEP})",
                    ]
            else:
                high, low = ("{vdd}", "{vdd-0.3}") if level else ("{vdd-0.3}", "{vdd}")
                lines += [f"vhold_{node}_{other_node} {prefix}_{other_node} 0 dc {high}", f"vhold_{node}_{other_node}_n {prefix}_{other_node}_n 0 dc {low}"]
        # Gates draw no current at DC or at 1 kHz, so the copy needs no loads
        lines += [_instance(tree, f"x{prefix}", nets), ""]

    lines += [".control", "* VECTORS", f"dc vvec 0 {count - 1} {1 / POINTS_PER_VECTOR:g}"]
    printed = []
    for index, vector in enumerate(tree.vectors):
        for port in tree.outputs:
            printed.append(f"out_{_node(port)}_{index}")
            lines.append(f"let out_{_node(port)}_{index} = v({_node(port)})[{index * POINTS_PER_VECTOR}]")
        for pin in tree.inputs:
            for suffix in ("", "_n"):
                printed.append(f"in_{_node(pin)}{suffix}_{index}")
                lines.append(f"let in_{_node(pin)}{suffix}_{index} = v({_node(pin)}{suffix})[{index * POINTS_PER_VECTOR}]")
        state = vector[0]
        off_lower = tree.lower[2] if state[tree.lower[0]] else tree.lower[1]
        at = index * POINTS_PER_VECTOR
        lines += [f"let tail_{index} = i(vtail)[{at}]", f"let off_lower_{index} = i(vcopy_{off_lower.lower()})[{at}]"]
        printed += [f"tail_{index}", f"off_lower_{index}"]
        off_upper = _upper_at(tree, vector)
        if off_upper is not None:
            lines.append(f"let off_upper_{index} = i(vcopy_{off_upper.lower()})[{at}]")
            printed.append(f"off_upper_{index}")
    lines += ["let vrfn_bias = v(vrfn)[0]", "let vrfp_bias = v(vrfp)[0]"]
    printed += ["vrfn_bias", "vrfp_bias"]
    for first in range(0, len(printed), 6):
        lines.append("print " + " ".join(printed[first:first + 6]))

    lines += ["", "* DRIVER LEVELS"]
    for pin in tree.inputs:
        node = _node(pin)
        high = POINTS_PER_VECTOR * next(index for index, (state, _) in enumerate(tree.vectors) if state[pin])
        low = POINTS_PER_VECTOR * next(index for index, (state, _) in enumerate(tree.vectors) if not state[pin])
        lines.append(f"let mid_{node} = (v({node})[{high}] + v({node})[{low}] + v({node}_n)[{high}] + v({node}_n)[{low}])/4")
        lines.append(f'set mid_{node}_value = "$&mid_{node}"')
        for level, index in ((1, high), (0, low)):
            for suffix in ("", "_n"):
                lines += [f"let hold_{node}{suffix}_{level} = v({node}{suffix})[{index}]", f'set hold_{node}{suffix}_{level}_value = "$&hold_{node}{suffix}_{level}"']

    for pin in tree.inputs:
        node = _node(pin)
        prefix = f"bal_{node}"
        true_out, complement = f"{prefix}_{_node(tree.outputs[0])}", f"{prefix}_{_node(tree.outputs[1])}"
        lines += ["", f"* INPUT {pin}: UNITY-GAIN POINTS", f"alter vcm_{node} dc = $mid_{node}_value"]
        set_up = _is_set_up(tree, pin)
        for other, level in tree.sensitize[pin].items():
            other_node = _node(other)
            if set_up:
                start = tree.setup[pin][other]
                for suffix in ("", "_n"):
                    source = f"{node}_{other_node}{suffix}"
                    lines += [
                        f"alter vlevel_{source}_0 dc = $hold_{other_node}{suffix}_{start}_value",
                        f"alter vlevel_{source}_1 dc = $hold_{other_node}{suffix}_{level}_value",
                    ]
            else:
                lines += [
                    f"alter vhold_{node}_{other_node} dc = $hold_{other_node}_{level}_value",
                    f"alter vhold_{node}_{other_node}_n dc = $hold_{other_node}_n_{level}_value",
                ]
        if set_up:
            # The measured part runs from 0.5 to 1.5 of the sweep, where the input is the sweep less 1 V
            sweep, window, offset = f"dc vsweep_{node} 0 1.5 2m", " from=0.5 to=1.5", " - 1"
            lines += [sweep, f"let gain_{node} = abs(deriv(v({true_out}) - v({complement})))"]
            lines += [
                f"meas dc peak_{node} max gain_{node}{window}",
                f"meas dc first_{node} find gain_{node} at=0.5",
                f"meas dc final_{node} find gain_{node} at=1.5",
            ]
        else:
            window, offset = "", ""
            lines += [
                f"dc vid_{node} {-BALANCED_SWEEP_V:g} {BALANCED_SWEEP_V:g} 2m",
                f"let gain_{node} = abs(deriv(v({true_out}) - v({complement})))",
                f"let peak_{node} = vecmax(gain_{node})",
                f"let first_{node} = gain_{node}[0]",
                f"let final_{node} = gain_{node}[length(gain_{node}) - 1]",
            ]
        lines += [
            "* A peak under 1 has no unity-gain point, nor has a curve still over 1 at the sweep's end",
            f"if peak_{node} > 1 and first_{node} < 1 and final_{node} < 1",
            f"  meas dc cross_neg_{node} when gain_{node}=1 rise=1{window}",
            f"  meas dc cross_pos_{node} when gain_{node}=1 fall=last{window}",
            f"  let vug_neg_{node} = cross_neg_{node}{offset}",
            f"  let vug_pos_{node} = cross_pos_{node}{offset}",
            f"  print vug_pos_{node} vug_neg_{node}",
            "else",
            f'  echo "vug_pos_{node}_defined = 0"',
            f'  echo "vug_neg_{node}_defined = 0"',
            "end",
        ]
        if pin in tree.regenerative:
            continue
        lines += [
            "",
            f"* INPUT {pin}: GAINS AT THE BALANCED POINT",
            f"alter vid_{node} dc = 0",
            f"alter vid_{node} acmag = 1",
            "ac lin 1 1k 1k",
            f"let av_{node} = mag(v({true_out}) - v({complement}))",
            f"print av_{node}",
            f"alter vid_{node} acmag = 0",
            f"alter vcm_{node} acmag = 1",
            "ac lin 1 1k 1k",
            f"let acm_{node} = mag(v({true_out}))",
            f"let acm_{node}_n = mag(v({complement}))",
            f"print acm_{node} acm_{node}_n",
            f"alter vcm_{node} acmag = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# TRANSIENT DECK

TRAN_RISE_NS, TRAN_FALL_NS, TRAN_STOP_NS = 0.3, 5.3, 10.3
# Time points follow the truncation error at a tight tolerance, which puts them on the edges, with
# a ceiling between them. The figures stay within 0.1 % of a run at a 0.5 ps ceiling in a quarter
# of the points.
# The default sparse solver: with KLU the Newton steps of the extracted mcml_bias beside
# mcml_and2_x1 stalled at abstol, at ten times the iterations (CI budget, "Sparse solver").
TRAN_OPTIONS = ".option reltol=1e-4 trtol=1"
TRAN_MAX_STEP_PS = 20


def _fixture_lines(root=ROOT):
    with open(root / "cells" / "mcml_bias" / "sizing.toml", "rb") as handle:
        segment = tomllib.load(handle)["segment"]
    lines = [
        "* IREF FIXTURE",
        f"* The reference string sets IREF: {REFERENCE_SEGMENTS} rppd segments of the swing resistor's size, [segment] of",
        f"* cells/mcml_bias/sizing.toml, {SWING_COPY} times as many as in the swing resistor, which carries {SWING_COPY} copies",
        "* of IREF. The sizing loop alters the segment with the unit current.",
        f".param w_segment={segment['w_um']:g}u l_segment={segment['l_um']:g}u",
        "vsupply vdd 0 {vdd}",
        "vref_fix ref_top 0 {vref}",
    ]
    for index in range(1, REFERENCE_SEGMENTS + 1):
        top = "ref_top" if index == 1 else f"ref{index - 1}"
        bottom = "0" if index == REFERENCE_SEGMENTS else f"ref{index}"
        lines.append(f"xref{index} {top} {bottom} 0 rppd w={{w_segment}} l={{l_segment}}")
    return lines + ["fref vdd iref vref_fix -1", "xbias iref vdd 0 vrfn vrfp mcml_bias", ""]


def sense(tree, pin):
    """+1 where the true output follows the input with the other inputs at their steering levels, -1 where it inverts."""
    held = tree.sensitize[pin]
    found = {state[pin]: expected for state, expected in tree.vectors if all(state[other] == level for other, level in held.items())}
    if set(found) != {0, 1} or found[0] == found[1]:
        raise TreeError(f"{tree.cell}: input {pin} does not steer the output at its steering levels")
    return 1 if found[1] else -1


def tran_figures(tree):
    names = []
    for pin in tree.inputs:
        node = _node(pin)
        names += [f"delay_{node}_rise_ps", f"delay_{node}_fall_ps", f"rise_{node}_ps"]
    return names


def tran_deck_text(tree, command, sizes=None):
    if tree.regenerative:
        raise TreeError(f"{tree.cell} holds a state, and its transient bench is not written by this generator")
    passing, held = tree.driver
    lines = [
        f"{tree.cell} fan-out-of-four transient bench, biased by mcml_bias, one edge pair on each input in turn",
        "",
        f"* Written by {command}",
        "",
        "* PAIR SIZES",
        "* The sizing loop alters these for the parametric netlist of its points; an extracted netlist has its own",
        size_params(sizes or widest(tree)),
        "",
        *_fixture_lines(),
        "* HELD LEVELS",
        "vhigh high 0 {vdd}",
        "vlow low 0 {vdd-0.3}",
        "",
        "* STIMULUS",
        f"* Ideal edges reach the first driver only. The input rises at {TRAN_RISE_NS} ns and falls at {TRAN_FALL_NS} ns, which",
        "* leaves the slowest corner 5 ns to settle.",
        f"vstep step 0 pwl(0 0 {TRAN_RISE_NS}n 0 {TRAN_RISE_NS + 0.02:g}n 1 {TRAN_FALL_NS}n 1 {TRAN_FALL_NS + 0.02:g}n 0)",
        "bin in 0 v={vdd}-0.3+0.3*v(step)",
        "bin_n in_n 0 v={vdd}-0.3*v(step)",
        "",
    ]
    for pin in tree.inputs:
        node = _node(pin)
        block = f"t{node}"
        lines += [f"* INPUT {pin} SWITCHES", f"* Every input of the cell under test comes through two cells of its own kind"]
        dut = {}
        for source in tree.inputs:
            source_node = _node(source)
            if source == pin:
                start = {passing: "in", f"{passing}_N": "in_n"}
            else:
                level = tree.sensitize[pin][source]
                start = {passing: "high" if level else "low", f"{passing}_N": "low" if level else "high"}
            first = f"{block}_{source_node}_d1"
            nets = {**start, **_held(held), tree.outputs[0]: first, tree.outputs[1]: f"{first}_n"}
            lines.append(_instance(tree, f"x{block}_{source_node}_drive1", nets))
            nets = {passing: first, f"{passing}_N": f"{first}_n", **_held(held), tree.outputs[0]: f"{block}_{source_node}", tree.outputs[1]: f"{block}_{source_node}_n"}
            lines.append(_instance(tree, f"x{block}_{source_node}_drive2", nets))
            dut[source], dut[f"{source}_N"] = f"{block}_{source_node}", f"{block}_{source_node}_n"
        true_out, complement = f"{block}_out", f"{block}_out_n"
        dut[tree.outputs[0]], dut[tree.outputs[1]] = true_out, complement
        lines.append(_instance(tree, f"x{block}_dut", dut))
        for load in range(1, 5):
            nets = {passing: true_out, f"{passing}_N": complement, **_held(held), **_outputs(tree, f"{block}_load{load}")}
            lines.append(_instance(tree, f"x{block}_load{load}", nets))
        lines.append("")

    lines += [TRAN_OPTIONS, "", ".control", f"tran 1p {TRAN_STOP_NS}n 0 {TRAN_MAX_STEP_PS}p"]
    for pin in tree.inputs:
        node = _node(pin)
        block = f"t{node}"
        direction = sense(tree, pin)
        rise, fall = f"{TRAN_RISE_NS}n", f"{TRAN_FALL_NS}n"
        out_sign = "" if direction > 0 else "-"
        lines += [
            "",
            f"* INPUT {pin}: LEVELS BEFORE EACH EDGE",
            f"let in_{node} = v({block}_{node}) - v({block}_{node}_n)",
            f"let out_{node} = {out_sign}(v({block}_out) - v({block}_out_n))",
            f"meas tran in_{node}_before_rise find in_{node} at={rise}",
            f"meas tran in_{node}_before_fall find in_{node} at={fall}",
            f"meas tran in_{node}_after_fall min in_{node} from={fall} to={TRAN_STOP_NS}n",
            f"meas tran out_{node}_before_rise find out_{node} at={rise}",
            f"meas tran out_{node}_before_fall find out_{node} at={fall}",
            f"meas tran out_{node}_after_fall min out_{node} from={fall} to={TRAN_STOP_NS}n",
            "",
            f"* INPUT {pin}: DELAYS AND THE RISE OF THE OUTPUT THAT RISES WITH IT",
            "* A signal must pass zero by 10 mV to count, so the numerical noise of a chain without current is no edge",
            f"if in_{node}_before_rise < -0.01 and in_{node}_before_fall > 0.01 and in_{node}_after_fall < -0.01 and out_{node}_before_rise < -0.01 and out_{node}_before_fall > 0.01 and out_{node}_after_fall < -0.01",
            f"  meas tran in_{node}_rise when in_{node}=0 rise=1 from={rise}",
            f"  meas tran out_{node}_rise when out_{node}=0 rise=1 from={rise}",
            f"  meas tran in_{node}_fall when in_{node}=0 fall=1 from={fall}",
            f"  meas tran out_{node}_fall when out_{node}=0 fall=1 from={fall}",
            f"  let delay_{node}_rise_ps = (out_{node}_rise - in_{node}_rise)*1e12",
            f"  let delay_{node}_fall_ps = (out_{node}_fall - in_{node}_fall)*1e12",
            f"  print delay_{node}_rise_ps delay_{node}_fall_ps",
            f"  let rising_{node} = {'v(' + block + '_out)' if direction > 0 else 'v(' + block + '_out_n)'}",
            f"  meas tran low_{node} find rising_{node} at={rise}",
            f"  meas tran high_{node} find rising_{node} at={fall}",
            f"  let level_20_{node} = low_{node} + 0.2*(high_{node} - low_{node})",
            f"  let level_80_{node} = low_{node} + 0.8*(high_{node} - low_{node})",
            f'  set level_20_{node}_value = "$&level_20_{node}"',
            f'  set level_80_{node}_value = "$&level_80_{node}"',
            f"  meas tran at_20_{node} when rising_{node}=$level_20_{node}_value rise=1 from={rise}",
            f"  meas tran at_80_{node} when rising_{node}=$level_80_{node}_value rise=1 from={rise}",
            f"  let rise_{node}_ps = (at_80_{node} - at_20_{node})*1e12",
            f"  print rise_{node}_ps",
            "else",
            f'  echo "delay_{node}_rise_ps_defined = 0"',
            f'  echo "delay_{node}_fall_ps_defined = 0"',
            f'  echo "rise_{node}_ps_defined = 0"',
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# SHARED-RAIL DECK

BUFFER = Tree("mcml_buf_x1", ("A",), ("Y", "Y_N"), tuple(DEVICES["mcml_buf_x1"]), (({"A": 0}, 0), ({"A": 1}, 1)),
              ("A", {}), {"A": {}}, ("A", "M1", "M2"), {})


def shared_cells(cells):
    return [BUFFER if cell == BUFFER.cell else TREES[cell] for cell in cells]


def shared_figures(cells):
    names = []
    for tree in shared_cells(cells):
        for index, _ in enumerate(tree.vectors):
            names += [f"{tree.cell}_{_node(port)}_{index}" for port in tree.outputs]
    return names


def shared_deck_text(cells, command):
    """mcml_bias with every gate cell in every input state on one pair of bias rails."""
    trees = shared_cells(cells)
    lines = [
        f"mcml_bias with {', '.join(tree.cell for tree in trees)} in every input state on one pair of bias rails",
        "",
        f"* Written by {command}",
        "",
        *_fixture_lines(),
        "* HELD LEVELS",
        "vhigh high 0 {vdd}",
        "vlow low 0 {vdd-0.3}",
        "",
        "* CELLS",
        "* One copy of each cell in each input state, at the inputs' stated levels",
    ]
    printed = []
    for tree in trees:
        for index, (state, _) in enumerate(tree.vectors):
            nets = {**_held(state)}
            prefix = f"{tree.cell}_{index}"
            nets[tree.outputs[0]], nets[tree.outputs[1]] = f"{prefix}_y", f"{prefix}_y_n"
            lines.append(_instance(tree, f"x{prefix}", nets))
            printed += [f"{tree.cell}_{_node(port)}_{index}" for port in tree.outputs]
    lines += ["", ".control", "op"]
    for tree in trees:
        for index, _ in enumerate(tree.vectors):
            prefix = f"{tree.cell}_{index}"
            lines += [f"let {tree.cell}_{_node(tree.outputs[0])}_{index} = v({prefix}_y)", f"let {tree.cell}_{_node(tree.outputs[1])}_{index} = v({prefix}_y_n)"]
    for first in range(0, len(printed), 6):
        lines.append("print " + " ".join(printed[first:first + 6]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def derive_shared(cells, raw, where="figures"):
    """Each cell's smallest and largest swing over its input states, and the library's."""
    figures = {}
    for tree in shared_cells(cells):
        high, low = [], []
        for index, (_, expected) in enumerate(tree.vectors):
            values = [_value(raw, f"{tree.cell}_{_node(port)}_{index}", where) for port in tree.outputs]
            on, off = (values[0], values[1]) if expected else (values[1], values[0])
            if on - off < LOGIC_MARGIN_V:
                raise TreeError(f"{where}: {tree.cell} does not do its function in state {index}")
            high.append(on)
            low.append(off)
        figures[f"{tree.cell}_swing_min"] = min(high) - max(low)
        figures[f"{tree.cell}_swing_max"] = max(high) - min(low)
    figures["shared_swing_min"] = min(value for name, value in figures.items() if name.endswith("_swing_min"))
    figures["shared_swing_max"] = max(value for name, value in figures.items() if name.endswith("_swing_max"))
    return figures


# CHAIN DECK

CHAIN_STAGES = 4


def chain_figures(tree):
    names = []
    for stage in range(CHAIN_STAGES + 1):
        names += [f"low_{stage}", f"high_{stage}"]
        if stage:
            names += [f"delay_{stage}_rise_ps", f"delay_{stage}_fall_ps"]
    return names


def chain_deck_text(tree, command, sizes=None):
    """A chain of cells that each pass the driver input of the one before, with the held inputs from cells of their kind."""
    if tree.regenerative:
        raise TreeError(f"{tree.cell} holds a state, and its chain bench is not written by this generator")
    passing, held = tree.driver
    lines = [
        f"{tree.cell} chain of {CHAIN_STAGES} stages, biased by mcml_bias, each driven at the swing that its own kind delivers",
        "",
        f"* Written by {command}",
        "",
        "* PAIR SIZES",
        "* The sizing loop alters these for the parametric netlist of its points; an extracted netlist has its own",
        size_params(sizes or widest(tree)),
        "",
        *_fixture_lines(),
        "* HELD LEVELS",
        "vhigh high 0 {vdd}",
        "vlow low 0 {vdd-0.3}",
        "",
        "* STIMULUS",
        f"* Ideal edges reach stage 0 only; stage 1 onwards sees the levels that its own kind makes",
        f"vstep step 0 pwl(0 0 {TRAN_RISE_NS}n 0 {TRAN_RISE_NS + 0.02:g}n 1 {TRAN_FALL_NS}n 1 {TRAN_FALL_NS + 0.02:g}n 0)",
        "bin in 0 v={vdd}-0.3+0.3*v(step)",
        "bin_n in_n 0 v={vdd}-0.3*v(step)",
        "",
        "* HELD INPUTS",
        "* Each held input of the stages comes from two cells of their kind at its steering level",
    ]
    held_nets = {}
    for pin, level in held.items():
        node = _node(pin)
        start = {passing: "high" if level else "low", f"{passing}_N": "low" if level else "high"}
        nets = {**start, **_held(held), tree.outputs[0]: f"hold_{node}_d1", tree.outputs[1]: f"hold_{node}_d1_n"}
        lines.append(_instance(tree, f"xhold_{node}_drive1", nets))
        nets = {passing: f"hold_{node}_d1", f"{passing}_N": f"hold_{node}_d1_n", **_held(held), tree.outputs[0]: f"hold_{node}", tree.outputs[1]: f"hold_{node}_n"}
        lines.append(_instance(tree, f"xhold_{node}_drive2", nets))
        held_nets[pin], held_nets[f"{pin}_N"] = (f"hold_{node}", f"hold_{node}_n")
    lines += ["", "* CHAIN", "* Stage 0 is driven by the ideal edges; the last stage drives a fan-out of four"]
    previous = ("in", "in_n")
    for stage in range(CHAIN_STAGES + 1):
        nets = {passing: previous[0], f"{passing}_N": previous[1], **held_nets, tree.outputs[0]: f"out{stage}", tree.outputs[1]: f"out{stage}_n"}
        lines.append(_instance(tree, f"xstage{stage}", nets))
        previous = (f"out{stage}", f"out{stage}_n")
    for load in range(1, 5):
        nets = {passing: previous[0], f"{passing}_N": previous[1], **held_nets, **_outputs(tree, f"load{load}")}
        lines.append(_instance(tree, f"xload{load}", nets))

    rise, fall = f"{TRAN_RISE_NS}n", f"{TRAN_FALL_NS}n"
    lines += ["", TRAN_OPTIONS, "", ".control", f"tran 1p {TRAN_STOP_NS}n 0 {TRAN_MAX_STEP_PS}p", "", "* LEVELS OF EVERY STAGE BEFORE EACH EDGE"]
    for stage in range(CHAIN_STAGES + 1):
        lines += [f"meas tran low_{stage} find v(out{stage}) at={rise}", f"meas tran high_{stage} find v(out{stage}) at={fall}"]
    lines += ["", "* DELAY OF EVERY STAGE", "* A signal must pass zero by 10 mV to count, so a stage that never switches has no delay"]
    for stage in range(CHAIN_STAGES + 1):
        lines.append(f"let diff_{stage} = v(out{stage}) - v(out{stage}_n)")
    for stage in range(1, CHAIN_STAGES + 1):
        before = stage - 1
        lines += [
            f"meas tran first_{stage} find diff_{stage} at={rise}",
            f"meas tran second_{stage} find diff_{stage} at={fall}",
            f"if first_{stage} < -0.01 and second_{stage} > 0.01",
            f"  meas tran in_rise_{stage} when diff_{before}=0 rise=1 from={rise}",
            f"  meas tran out_rise_{stage} when diff_{stage}=0 rise=1 from={rise}",
            f"  meas tran in_fall_{stage} when diff_{before}=0 fall=1 from={fall}",
            f"  meas tran out_fall_{stage} when diff_{stage}=0 fall=1 from={fall}",
            f"  let delay_{stage}_rise_ps = (out_rise_{stage} - in_rise_{stage})*1e12",
            f"  let delay_{stage}_fall_ps = (out_fall_{stage} - in_fall_{stage})*1e12",
            f"  print delay_{stage}_rise_ps delay_{stage}_fall_ps",
            "else",
            f'  echo "delay_{stage}_rise_ps_defined = 0"',
            f'  echo "delay_{stage}_fall_ps_defined = 0"',
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def derive_chain(tree, raw, where="figures"):
    """The smallest swing of a stage that its own kind drives, and the spread of their delays."""
    swings, delays = [], []
    for stage in range(1, CHAIN_STAGES + 1):
        low, high = (_value(raw, f"{name}_{stage}", where) for name in ("low", "high"))
        swings.append(high - low)
        edges = [_value(raw, f"delay_{stage}_{edge}_ps", where) for edge in ("rise", "fall")]
        delays.append(None if None in edges else sum(edges) / 2)
    figures = {f"chain_swing_{stage}": swing for stage, swing in enumerate(swings, 1)}
    figures["chain_swing"] = min(swings)
    if None in delays:
        figures.update(chain_delay_ps=None, chain_delay_spread=None)
    else:
        figures.update({f"chain_delay_{stage}_ps": delay for stage, delay in enumerate(delays, 1)})
        # Every stage but the last drives one stage; the last drives four, so it is compared with none
        inner = delays[:-1]
        figures["chain_delay_ps"] = max(inner)
        figures["chain_delay_spread"] = max(inner) / min(inner)
    figures.update({f"{name}_defined": 0 for name, value in list(figures.items()) if value is None})
    return figures


def derive_tran(tree, raw, where="figures"):
    """The slower edge of the slower input, and the largest rise time over delay of any input."""
    delays, ratios, figures = [], [], {}
    for pin in tree.inputs:
        node = _node(pin)
        edges = [_value(raw, f"delay_{node}_{edge}_ps", where) for edge in ("rise", "fall")]
        rise = _value(raw, f"rise_{node}_ps", where)
        if None in edges or rise is None:
            figures.update({"delay_ps": None, "ssr": None})
            break
        if min(edges) <= 0:
            raise TreeError(f"{where}: input {pin} has a delay of {min(edges):g} ps, which is no delay")
        figures[f"delay_{node}_ps"] = max(edges)
        delays.append(max(edges))
        ratios.append(rise / (sum(edges) / 2))
    else:
        figures["delay_ps"] = max(delays)
        figures["ssr"] = max(ratios)
    figures.update({f"{name}_defined": 0 for name, value in list(figures.items()) if value is None})
    return figures


# SUPPLY DECK

# Nearest kit cell, its ports in order, and how one passes a signal to its output: the input and
# the levels of the others
KIT_CELLS = {
    "mcml_and2_x1": ("sg13g2_nand2_1", ("Y", "A", "B", "VDD", "VSS"), "A", {"B": 1}),
    "mcml_xor2_x1": ("sg13g2_xor2_1", ("X", "A", "B", "VDD", "VSS"), "A", {"B": 0}),
    "mcml_mux2_x1": ("sg13g2_mux2_1", ("X", "A0", "A1", "S", "VDD", "VSS"), "A0", {"A1": 0, "S": 0}),
}
SUPPLY_SEED, SUPPLY_VECTORS, SUPPLY_PERIOD_PS, SUPPLY_EDGE_PS = 1, 64, 2000, 20


def supply_bits(inputs, seed=SUPPLY_SEED, count=SUPPLY_VECTORS):
    """One bit a vector for each input, drawn vector by vector, so a single input repeats benches/vectors.py."""
    generator = random.Random(seed)
    return [[generator.getrandbits(1) for _ in range(inputs)] for _ in range(count)]


def _pwl(name, bits):
    points = [(0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * SUPPLY_PERIOD_PS
            points += [(start, bits[index - 1]), (start + SUPPLY_EDGE_PS, bits[index])]
    lines = [f"vbit_{name} bit_{name} 0 pwl("]
    for first in range(0, len(points), 6):
        lines.append("+ " + " ".join(f"{time}p {value}" for time, value in points[first:first + 6]))
    return lines + ["+ )"]


def _kit_instance(kit, name, nets):
    cell, ports, _, _ = kit
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def supply_deck_text(tree, command, sizes=None):
    if tree.cell not in KIT_CELLS:
        raise TreeError(f"{tree.cell} has no kit cell to stand beside it")
    kit = KIT_CELLS[tree.cell]
    kit_cell, kit_ports, kit_passing, kit_held = kit
    kit_output = kit_ports[0]
    passing, held = tree.driver
    bits = supply_bits(len(tree.inputs))
    lines = [
        f"{tree.cell} supply current bench beside {kit_cell}, biased by mcml_bias, fan-out of four",
        "",
        f"* Written by {command}",
        "",
        "* PAIR SIZES",
        "* The sizing loop alters these for the parametric netlist of its points; an extracted netlist has its own",
        size_params(sizes or widest(tree)),
        "",
        *_fixture_lines(),
        "* HELD LEVELS",
        "vhigh high 0 {vdd}",
        "vlow low 0 {vdd-0.3}",
        "vkit_high kit_high 0 {vdd}",
        "vkit_low kit_low 0 0",
        "",
        f"* VECTORS",
        f"* Seed {SUPPLY_SEED}, {SUPPLY_VECTORS} vectors, one every {SUPPLY_PERIOD_PS / 1000:g} ns, one bit a vector for each input in turn",
    ]
    for number, pin in enumerate(tree.inputs):
        lines += _pwl(_node(pin), [vector[number] for vector in bits])
    lines += ["", "* MCML CHAIN", "* Every input comes through two cells of its own kind"]
    dut = {}
    for pin in tree.inputs:
        node = _node(pin)
        lines += [f"bin_{node} in_{node} 0 v={{vdd}}-0.3+0.3*v(bit_{node})", f"bin_{node}_n in_{node}_n 0 v={{vdd}}-0.3*v(bit_{node})"]
        nets = {passing: f"in_{node}", f"{passing}_N": f"in_{node}_n", **_held(held), tree.outputs[0]: f"drive_{node}", tree.outputs[1]: f"drive_{node}_n"}
        lines.append(_instance(tree, f"xdrive1_{node}", nets))
        nets = {passing: f"drive_{node}", f"{passing}_N": f"drive_{node}_n", **_held(held), tree.outputs[0]: node, tree.outputs[1]: f"{node}_n"}
        lines.append(_instance(tree, f"xdrive2_{node}", nets))
        dut[pin], dut[f"{pin}_N"] = node, f"{node}_n"
    dut[tree.outputs[0]], dut[tree.outputs[1]] = "y", "y_n"
    lines += ["vdut_supply vdd dut_vdd 0", _instance(tree, "xdut", dut, "dut_vdd 0")]
    for load in range(1, 5):
        nets = {passing: "y", f"{passing}_N": "y_n", **_held(held), **_outputs(tree, f"load{load}")}
        lines.append(_instance(tree, f"xload{load}", nets))

    lines += ["", "* KIT CHAIN", f"* Two {kit_cell} that pass {kit_passing} make each input's drivers"]
    kit_dut = {"VDD": "kit_vdd", "VSS": "0", kit_output: "kit_y"}
    kit_levels = {pin: "kit_high" if level else "kit_low" for pin, level in kit_held.items()}
    for pin in tree.inputs:
        node = _node(pin)
        lines.append(f"bkit_in_{node} kit_in_{node} 0 v={{vdd}}*v(bit_{node})")
        lines.append(_kit_instance(kit, f"xkit_drive1_{node}", {kit_passing: f"kit_in_{node}", **kit_levels, kit_output: f"kit_drive_{node}", "VDD": "vdd", "VSS": "0"}))
        lines.append(_kit_instance(kit, f"xkit_drive2_{node}", {kit_passing: f"kit_drive_{node}", **kit_levels, kit_output: f"kit_{node}", "VDD": "vdd", "VSS": "0"}))
        kit_dut[pin] = f"kit_{node}"
    lines += ["vkit_supply vdd kit_vdd 0", _kit_instance(kit, "xkit_dut", kit_dut)]
    for load in range(1, 5):
        lines.append(_kit_instance(kit, f"xkit_load{load}", {kit_passing: "kit_y", **kit_levels, kit_output: f"kit_load{load}", "VDD": "vdd", "VSS": "0"}))

    waves = ["i(vdut_supply)", "i(vkit_supply)", "v(vdd)"]
    differences = []
    for pin in tree.inputs:
        node = _node(pin)
        differences.append(f"let input_{node} = v({node}) - v({node}_n)")
        waves += [f"v(bit_{node})", f"input_{node}", f"v(kit_{node})"]
    stop = SUPPLY_VECTORS * SUPPLY_PERIOD_PS / 1000
    lines += [
        "",
        "* The kit cell's current peaks are narrow, and the tolerance alone places points on them with no",
        "* step ceiling. Peak currents and the mean step stay within 1.5 % of a run at a 2 ps ceiling.",
        TRAN_OPTIONS,
        "",
        ".control",
        "* The run goes 3 ns past the last vector, so the window of the last vector ends after its inputs",
        "* have crossed.",
        "set wr_singlescale",
        f"tran 2n {stop + 3:g}n",
        "let i_cell = i(vdut_supply)",
        "let i_kit = i(vkit_supply)",
        "let cell_pp = vecmax(i_cell) - vecmin(i_cell)",
        "let kit_pp = vecmax(i_kit) - vecmin(i_kit)",
        f"meas tran cell_charge integ i(vdut_supply) from=0 to={stop:g}n",
        f"meas tran kit_charge integ i(vkit_supply) from=0 to={stop:g}n",
        "",
        "* FIGURES",
        f"* The mean step is taken by best_tail.supply from these waves, with each vector's window",
        "* starting where the cell's own inputs cross their middles",
        *differences,
        "wrdata supply_waves.txt " + " ".join(waves),
        f"let vectors = {SUPPLY_VECTORS}",
        f"let cell_mean = cell_charge/{stop:g}n",
        f"let kit_mean = kit_charge/{stop:g}n",
        "let ripple_db = 20*log10(cell_pp/kit_pp)",
        "let ripple_raw_pct = 100*cell_pp/cell_mean",
        "let i_mean_ua = 1e6*cell_mean",
        "let i_pp_ua = 1e6*cell_pp",
        "let kit_ripple_raw_pct = 100*kit_pp/kit_mean",
        "let kit_i_mean_ua = 1e6*kit_mean",
        "let kit_i_pp_ua = 1e6*kit_pp",
        "print vectors ripple_db ripple_raw_pct i_mean_ua i_pp_ua",
        "print kit_ripple_raw_pct kit_i_mean_ua kit_i_pp_ua",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _is_set_up(tree, pin):
    return bool(tree.setup) and pin in tree.setup


def _pair_devices(tree):
    names = [tree.lower[1], tree.lower[2]]
    for entry in tree.upper.values():
        if entry is not None:
            names += [entry[1], entry[2]]
    return names


# FIGURES

def _value(raw, name, where):
    if name not in raw:
        raise TreeError(f"{where}: {name} is missing")
    value = raw[name]
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TreeError(f"{where}: {name} = {value!r} is not a number")
    return float(value)


def derive(tree, raw, where="figures"):
    """The DC rows' figures of a tree from what its deck prints, with the vector that bounds each."""
    true_out, complement = (_node(port) for port in tree.outputs)
    figures, logic_errors = {}, []
    high = {true_out: [], complement: []}
    low = {true_out: [], complement: []}
    for index, (state, expected) in enumerate(tree.vectors):
        values = {port: _value(raw, f"out_{port}_{index}", where) for port in (true_out, complement)}
        difference = values[true_out] - values[complement]
        if (difference if expected else -difference) < LOGIC_MARGIN_V:
            logic_errors.append(index)
        on, off = (true_out, complement) if expected else (complement, true_out)
        high[on].append(values[on])
        low[off].append(values[off])
    figures["logic_errors"] = len(logic_errors)
    for port, name in ((true_out, "swing_y"), (complement, "swing_y_n")):
        figures[name] = min(high[port]) - max(low[port])
        figures[f"{name}_max"] = max(high[port]) - min(low[port])

    gains, margins, rejections = {}, {}, {}
    for pin in tree.inputs:
        node = _node(pin)
        high_levels = [_value(raw, f"in_{node}_{i}", where) - _value(raw, f"in_{node}_n_{i}", where) for i, (s, _) in enumerate(tree.vectors) if s[pin]]
        low_levels = [_value(raw, f"in_{node}_n_{i}", where) - _value(raw, f"in_{node}_{i}", where) for i, (s, _) in enumerate(tree.vectors) if not s[pin]]
        swing = min(high_levels + low_levels)
        figures[f"driver_swing_{node}"] = swing
        positive, negative = (_value(raw, f"vug_{side}_{node}", where) for side in ("pos", "neg"))
        margins[node] = None if positive is None or negative is None else swing - max(abs(positive), abs(negative))
        figures[f"nm_{node}"] = margins[node]
        if pin in tree.regenerative:
            continue
        gains[node] = _value(raw, f"av_{node}", where)
        # Each output's common-mode gain counts, and the larger one sets the rejection
        commons = [_value(raw, f"acm_{node}{suffix}", where) for suffix in ("", "_n")]
        if None in commons or min(commons) <= 0 or gains[node] is None:
            raise TreeError(f"{where}: input {pin} has no common-mode gain to divide by")
        common = max(commons)
        rejections[node] = gains[node] / common
        figures[f"av_{node}"], figures[f"cmrr_{node}"] = gains[node], rejections[node]
    figures["av"] = min(gains.values())
    figures["nm"] = None if None in margins.values() else min(margins.values())
    figures["cmrr"] = min(rejections.values())

    level_one, level_two = [], []
    for index, vector in enumerate(tree.vectors):
        tail = _value(raw, f"tail_{index}", where)
        off_lower = _value(raw, f"off_lower_{index}", where)
        if tail is None or off_lower is None or tail <= 0:
            raise TreeError(f"{where}: vector {index} has no tail current")
        level_one.append((1 - off_lower / tail, index, tail, off_lower))
        if _upper_at(tree, vector) is not None:
            upper_tail = tail - off_lower
            off_upper = _value(raw, f"off_upper_{index}", where)
            level_two.append((1 - off_upper / upper_tail, index, upper_tail, off_upper))
    ratio, index, tail, off = min(level_one)
    figures.update(i_tail_1=tail, i_off_1=off, i_on_1=tail - off, vsr_1_vector=index)
    if level_two:
        ratio, index, tail, off = min(level_two)
        figures.update(i_tail_2=tail, i_off_2=off, i_on_2=tail - off, vsr_2_vector=index)
    figures["vrfn_bias"] = _value(raw, "vrfn_bias", where)
    figures["vrfp_bias"] = _value(raw, "vrfp_bias", where)
    # A figure with no value carries its flag, as a deck prints it
    figures.update({f"{name}_defined": 0 for name, value in list(figures.items()) if value is None})
    return figures


def derive_ratios(figures, where):
    """VSR of each level and overall, from the currents, as the checker defines them."""
    from best_tail.constraints import ConstraintError, derive as ratios

    try:
        return ratios(figures, where)
    except ConstraintError as error:
        raise TreeError(str(error)) from None


def read_raw(path, tree, names=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TreeError(f"cannot read {path}: {error.strerror}") from None
    names = raw_figures(tree) if names is None else names
    raw = {}
    for number, line in enumerate(text.splitlines(), 1):
        try:
            figure = read_figure(line, names)
        except ValueError as error:
            raise TreeError(f"{path}:{number}: garbled line '{line.strip()}', {error}") from None
        if figure:
            name, value = figure
            if name in raw:
                raise TreeError(f"{path}:{number}: {name} is printed twice")
            raw[name] = value
    for name in names:
        flag = raw.pop(f"{name}_defined", None)
        if flag == 0:
            if name in raw:
                raise TreeError(f"{path}: {name} is printed although {name}_defined = 0")
            raw[name] = None
    return raw


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.trees")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, help_text in (("deck", "write the DC bench of a two-level cell"), ("tran", "write the transient bench of a two-level cell"),
                            ("supply", "write the supply-current bench of a two-level cell"), ("chain", "write the chain bench of a two-level cell")):
        deck = commands.add_parser(name, help=help_text)
        deck.add_argument("cell", choices=sorted(TREES))
        deck.add_argument("--out", type=Path, required=True)
    for name, help_text in (("derive", "print the DC rows' figures of one run of a tree's DC bench"), ("derive-tran", "print the delay and SSR of one run of a tree's transient bench"),
                            ("derive-chain", "print the stages' swing and delay of one run of a tree's chain bench")):
        derived = commands.add_parser(name, help=help_text)
        derived.add_argument("cell", choices=sorted(TREES))
        derived.add_argument("log", nargs="?", help="ngspice output of one point; under signoff, $SIGNOFF_DIR/run.log")
    shared = commands.add_parser("shared", help="write the shared-rail bench of mcml_bias with the given cells")
    shared.add_argument("cells", nargs="+", choices=sorted([BUFFER.cell, *TREES]))
    shared.add_argument("--out", type=Path, required=True)
    derived = commands.add_parser("derive-shared", help="print each cell's swing of one run of the shared-rail bench")
    derived.add_argument("cells", nargs="+", choices=sorted([BUFFER.cell, *TREES]))
    derived.add_argument("--log", help="ngspice output of one run; under signoff, $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    if args.command == "shared":
        command = f"python -m best_tail.trees shared {' '.join(args.cells)} --out {args.out}"
        args.out.write_text(shared_deck_text(args.cells, command))
        print(f"wrote {args.out}")
        return 0
    tree = TREES[args.cell] if args.command != "derive-shared" else None

    if args.command in ("deck", "tran", "supply", "chain"):
        command = f"python -m best_tail.trees {args.command} {args.cell} --out {args.out}"
        writer = {"deck": deck_text, "tran": tran_deck_text, "supply": supply_deck_text, "chain": chain_deck_text}[args.command]
        args.out.write_text(writer(tree, command, committed_sizes(args.cell)))
        print(f"wrote {args.out}")
        return 0

    log = args.log
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("trees: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        log = Path(folder) / "run.log"
    try:
        if args.command == "derive-shared":
            figures = derive_shared(args.cells, read_raw(log, None, shared_figures(args.cells)), str(log))
        elif args.command == "derive":
            figures = derive(tree, read_raw(log, tree), str(log))
            figures.update(derive_ratios(figures, str(log)))
        elif args.command == "derive-tran":
            figures = derive_tran(tree, read_raw(log, tree, tran_figures(tree)), str(log))
        else:
            figures = derive_chain(tree, read_raw(log, tree, chain_figures(tree)), str(log))
    except TreeError as error:
        print(f"trees: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not name.endswith("_defined"):
            print(f"{name}_defined = 0" if value is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
