import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from best_tail.netlist import REFERENCE_SEGMENTS

ROOT = Path(__file__).resolve().parent.parent
RAIL_LOADS = {"one": 0.0, "4pf": 4e-12}  # one buffer alone, and 4 pF on each rail beside it
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# NETLIST SURGERY

def probe_subcircuit(text):
    """mcml_bias with its replica node, swing reference and OTA input brought out as ports.

    The OTA input gate on the replica node moves to rep_in, so a source between rep and rep_in
    breaks the replica loop there for the loop gain. Every finger of that device is moved.
    """
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+mcml_bias\s", line, re.I)), None)
    if start is None:
        raise BenchError("no .subckt mcml_bias in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise BenchError("the .subckt mcml_bias has no .ends")
    body = _joined(lines[start:end + 1])
    header = body[0].split()
    ports = header[2:]
    if [port.upper() for port in ports] != ["IREF", "VDD", "VSS", "VRFN", "VRFP"]:
        raise BenchError(f"mcml_bias has ports {' '.join(ports)}, expected IREF VDD VSS VRFN VRFP")
    out = [" ".join([".subckt", "mcml_bias_probe"] + ports + ["rep", "rep_in", "swref"])]
    nets, moved = set(), 0
    for line in body[1:-1]:
        words = line.split()
        if words and words[0][0] in "xXmM" and _is_mos(words):
            drain, gate, source = words[1], words[2], words[3]
            nets.update((drain, gate, source))
            if gate == "rep" and "xb" in (drain, source):
                words[2] = "rep_in"
                moved += 1
                line = " ".join(words)
        else:
            nets.update(word for word in words[1:3] if "=" not in word)
        out.append(line)
    out.append(".ends")
    for net in ("rep", "swref", "xb"):
        if net not in nets:
            raise BenchError(f"mcml_bias has no net {net}")
    if moved == 0:
        raise BenchError("no OTA input device with its gate on rep and a terminal on xb")
    return "\n".join(out) + "\n"


def _joined(lines):
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def _is_mos(words):
    return any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words)


# DECK

def segment_size(root=ROOT):
    import tomllib

    with open(root / "cells" / "mcml_bias" / "sizing.toml", "rb") as handle:
        segment = tomllib.load(handle)["segment"]
    return float(segment["w_um"]), float(segment["l_um"])


def reference_string(vref, root=ROOT):
    w_um, l_um = segment_size(root)
    lines = [f"vref_fixture ref_0 0 {vref}"]
    for segment in range(REFERENCE_SEGMENTS):
        bottom = "0" if segment == REFERENCE_SEGMENTS - 1 else f"ref_{segment + 1}"
        lines.append(f"xref{segment + 1} ref_{segment} {bottom} 0 rppd w={w_um:g}u l={l_um:g}u")
    lines.append("fref vdd iref vref_fixture -1")
    return "\n".join(lines)


DECK = """mcml_bias bench: operating point, locked range, loop gain by double injection, power-up and IREF step

.include {header}
.include {probe}
.include {load}
.param crail=0 vstep=1.0 vstart=0 kick=0

* SUPPLY AND IREF
vdd vdd 0 dc {{vdd}} pwl 0 {{vdd*vstart}} 100n {{vdd}}
{reference}
xbias iref vdd 0 vrfn vrfp rep rep_in swref mcml_bias_probe
vbreak rep_in rep dc 0 pwl 0 0 {kick_at} 0 {kick_end} {{kick}}
iinject vdd rep dc 0
cvrfn vrfn 0 {{crail}}
cvrfp vrfp vdd {{crail}}

* ONE BUFFER ON THE RAILS
xload vdd load_a load_y load_y_n vdd 0 vrfn vrfp mcml_buf_x1
rload load_a vdd 1g

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=8

* OPERATING POINT
op
let vrfn_op = v(vrfn)
let vrfp_op = v(vrfp)
let replica = v(vdd) - v(rep)
let iref_ua = 1e6*abs(i(vref_fixture))
print vrfn_op vrfp_op replica iref_ua
let iu = abs(i(vref_fixture))

* LOCKED RANGE
dc iinject {inject_low} {inject_high} {inject_step}
let error = v(rep) - v(swref)
let gain = abs(deriv(v(vrfp)) / deriv(error))
let gain_op = gain[{inject_zero}]
let locked = gain ge 0.5*gain_op
let locked_low = vecmin(v(vrfp)*locked + 10*(1 - locked))
let locked_high = vecmax(v(vrfp)*locked - 10*(1 - locked))
let low_edge = locked[0]
let high_edge = locked[length(locked) - 1]
print gain_op locked_low locked_high low_edge high_edge

{loop_gain}
{settling}{kick}
.endc
.end
"""


LOOP_BLOCK = """* loop gain with {name} on the rails: a voltage and then a current injected at the break
alterparam crail = {crail}
reset
alter vbreak ac = 1
alter iinject ac = 0
ac dec {per_decade} {start} {stop}
wrdata {voltage_file} v(rep) v(rep_in)
alter vbreak ac = 0
alter iinject ac = 1
ac dec {per_decade} {start} {stop}
wrdata {current_file} i(vbreak)
alter iinject ac = 0
"""

# The kick is a small step of the break's series source from the settled operating point, whose
# overshoot gives a second reading of the phase margin with one buffer on the rails
KICK_AT, KICK_V = 100e-9, 1e-3
KICK_BLOCK = """* SMALL STEP AT THE BREAK
alterparam crail = 0
alterparam vstep = 1.0
alterparam vstart = 1
alterparam kick = {kick}
reset
tran 0.1n {stop}
wrdata {file} v(rep)
"""
KICK_FILE = "kick.txt"
SETTLING_BLOCK = """* POWER-UP AND IREF STEP
alterparam vstep = 1.1
foreach load {loads}
  alterparam crail = $load
  reset
  tran 2n 6u
  meas tran settled_up find v(vrfp) at=2.9u
  meas tran settled_step find v(vrfp) at=5.9u
  let outside_up = abs(v(vrfp) - settled_up) gt 0.01*settled_up
  let outside_step = abs(v(vrfp) - settled_step) gt 0.01*settled_step
  let before = time lt 2.95u
  let after = time ge 3u
  let last_up = vecmax(time*outside_up*before)
  let last_step = vecmax((time - 3u)*outside_step*after)
  print last_up last_step
end
"""
AC_SWEEP = {"per_decade": 40, "start": "1k", "stop": "10g"}


def loop_files(load):
    return f"loop_voltage_{load}.txt", f"loop_current_{load}.txt"


def write_deck(folder, header, netlist_text, vref, iu_guess, kick=False, root=ROOT, settling=True):
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "mcml_bias_probe.spice"
    probe.write_text(probe_subcircuit(netlist_text))
    step = iu_guess / 40
    low, high = -2.5 * iu_guess, 0.95 * iu_guess
    count_low = round(-low / step)
    # The reference steps up by 10 % at 3 us, for the settling after a load step
    reference = reference_string(vref, root).replace(f"vref_fixture ref_0 0 {vref}", f"vref_fixture ref_0 0 dc {vref} pwl 0 {vref} 3u {vref} 3.001u {{{vref}*vstep}}")
    blocks = []
    for load, crail in RAIL_LOADS.items():
        voltage_file, current_file = loop_files(load)
        blocks.append(LOOP_BLOCK.format(name=load, crail=f"{crail:g}", voltage_file=voltage_file, current_file=current_file, **AC_SWEEP))
    loop_gain = "* LOOP GAIN\n" + "\n".join(blocks)
    kick_block = KICK_BLOCK.format(kick=f"{KICK_V:g}", stop=f"{KICK_AT + 1.9e-6:g}", file=KICK_FILE) if kick else ""
    loads = " ".join(f"{value:g}" for value in RAIL_LOADS.values())
    settling_block = SETTLING_BLOCK.format(loads=loads) if settling else ""
    deck = DECK.format(
        header=header, probe=probe.name, load=root / "cells" / "mcml_buf_x1" / "mcml_buf_x1.spice", reference=reference,
        inject_low=f"{low:.4e}", inject_high=f"{high:.4e}", inject_step=f"{step:.4e}", inject_zero=count_low,
        loop_gain=loop_gain, kick=kick_block, settling=settling_block,
        kick_at=f"{KICK_AT:g}", kick_end=f"{KICK_AT + 1e-9:g}",
    )
    (folder / "mcml_bias_bench.sp").write_text(deck)
    return folder / "mcml_bias_bench.sp"


# LOOP GAIN

def read_columns(path, names):
    """The columns of a wrdata file with a single scale, checked against the names it should carry."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no AC output {Path(path).name}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"AC output {Path(path).name} is empty")
    header = lines[0].split()
    if header != names:
        raise BenchError(f"AC output {Path(path).name} has columns {' '.join(header)}, expected {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"garbled line {number} of {Path(path).name}: '{line.strip()}'") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"garbled line {number} of {Path(path).name}: '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"AC output {Path(path).name} holds {len(rows)} frequencies")
    columns = numpy.array(rows).T
    if not numpy.all(numpy.diff(columns[0]) > 0):
        raise BenchError(f"AC output {Path(path).name} has frequencies out of order")
    return columns


def read_loop(folder, load):
    """Frequencies and the loop gain with one rail load, from the two injections that the deck wrote."""
    voltage_file, current_file = loop_files(load)
    voltage = read_columns(Path(folder) / voltage_file, ["frequency", "v(rep)", "v(rep)", "v(rep_in)", "v(rep_in)"])
    current = read_columns(Path(folder) / current_file, ["frequency", "i(vbreak)", "i(vbreak)"])
    if voltage.shape[1] != current.shape[1] or not numpy.allclose(voltage[0], current[0], rtol=1e-9):
        raise BenchError(f"the two injections with load {load} were not run at the same frequencies")
    return voltage[0], middlebrook(voltage[1] + 1j * voltage[2], voltage[3] + 1j * voltage[4], current[1] + 1j * current[2])


def middlebrook(v_return, v_forward, i_break):
    """Loop gain from a series voltage and a shunt current injected at one break.

    The voltage source runs from the driven side (rep) to the OTA input (rep_in), and the current
    of 1 enters rep, so the current into the OTA input is -i(vbreak).
    """
    t_voltage = -v_return / v_forward
    i_forward = -i_break
    t_current = (1 - i_forward) / i_forward
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequencies, loop):
    """Unity-gain frequency and phase margin where |T| first falls through 0 dB.

    Returns None for each when the loop is under 0 dB at its lowest frequency, never falls through
    0 dB, or is not negative feedback there (its phase at the lowest frequency more than 90 degrees
    from 0), because none of these has a margin to read.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    gain_db = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if gain_db[0] < 0 or abs(phase[0]) > 90:
        return None, None
    below = numpy.nonzero(gain_db < 0)[0]
    if below.size == 0:
        return None, None
    after = below[0]
    before = after - 1
    share = gain_db[before] / (gain_db[before] - gain_db[after])
    log_f = numpy.log10(frequencies[before]) + share * (numpy.log10(frequencies[after]) - numpy.log10(frequencies[before]))
    crossing_phase = phase[before] + share * (phase[after] - phase[before])
    return 10 ** log_f, 180 + crossing_phase


def margin_from_overshoot(overshoot):
    """Phase margin of a two-pole loop whose closed-loop step overshoots by this fraction."""
    if not 0 < overshoot < 1:
        raise BenchError(f"an overshoot of {overshoot:g} gives no damping to read")
    log = math.log(overshoot)
    damping = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def kick_overshoot(folder):
    """Overshoot of rep after the small step at the break, as a fraction of its settled change."""
    time, rep = read_columns(Path(folder) / KICK_FILE, ["time", "v(rep)"])
    before = rep[time <= KICK_AT][-1]
    change = rep[-1] - before
    if abs(change) < 0.1 * KICK_V:
        raise BenchError(f"rep moved {change * 1e3:.3g} mV after a {KICK_V * 1e3:g} mV step at the break")
    return max(0.0, float(numpy.max((rep[time > KICK_AT] - before) / change)) - 1)


# RUN AND FIGURES

def run(folder, deck):
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.out'}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*error\b", line, re.I) or "could not find" in line.lower():
            raise BenchError(f"ngspice: {line.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled line '{line.strip()}'") from None
            if not math.isfinite(value):
                raise BenchError(f"garbled line '{line.strip()}'")
            values.setdefault(match.group(1), []).append(value)
    return values


def one(values, name):
    found = values.get(name, [])
    if len(found) != 1:
        raise BenchError(f"expected one {name}, found {len(found)}")
    return found[0]


def per_load(values, name):
    found = values.get(name, [])
    if len(found) != len(RAIL_LOADS):
        raise BenchError(f"expected {name} for each of {len(RAIL_LOADS)} rail loads, found {len(found)}")
    return dict(zip(RAIL_LOADS, found))


def figures(values, loops, settling=True):
    vrfp = one(values, "vrfp_op")
    low, high = one(values, "locked_low"), one(values, "locked_high")
    if low > high:
        raise BenchError("the replica is locked at no point of the sweep")
    result = {
        "vrfn": one(values, "vrfn_op"),
        "vrfp": vrfp,
        "replica_swing": one(values, "replica"),
        "iref_ua": one(values, "iref_ua"),
        "ota_gain": one(values, "gain_op"),
        "vrfp_locked_low": low,
        "vrfp_locked_high": high,
        # A range that reaches the end of the sweep is at least that wide
        "locked_low_at_sweep_end": one(values, "low_edge"),
        "locked_high_at_sweep_end": one(values, "high_edge"),
        "vrfp_margin_mv": 1000 * min(vrfp - low, high - vrfp),
    }

    margins = {}
    for load in RAIL_LOADS:
        if load not in loops:
            raise BenchError(f"no loop gain with load {load}")
        frequencies, loop = loops[load]
        result[f"loop_gain_db_{load}"] = 20 * math.log10(abs(loop[0]))
        ugf, margin = phase_margin(frequencies, loop)
        if margin is None:
            result[f"phase_margin_deg_{load}_defined"] = 0
        else:
            result[f"ugf_mhz_{load}"] = ugf / 1e6
            margins[load] = result[f"phase_margin_deg_{load}"] = margin
    if len(margins) == len(RAIL_LOADS):
        result["phase_margin_deg"] = min(margins.values())
    else:
        result["phase_margin_deg_defined"] = 0

    if not settling:
        return result
    up, step = per_load(values, "last_up"), per_load(values, "last_step")
    for load in RAIL_LOADS:
        result[f"settle_power_up_ns_{load}"] = up[load] * 1e9
        result[f"settle_step_ns_{load}"] = step[load] * 1e9
    result["settle_power_up_ns"] = max(up.values()) * 1e9
    result["settle_step_ns"] = max(step.values()) * 1e9
    return result


def unit_current(root=ROOT):
    import tomllib

    with open(root / "cells" / "unit.toml", "rb") as handle:
        return float(tomllib.load(handle)["current_ua"]) * 1e-6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/mcml_bias_bench.py")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "nan")))
    parser.add_argument("--root", type=Path, default=ROOT, help="the project whose cells/ size the load, the string and the unit")
    parser.add_argument("--no-settling", dest="settling", action="store_false", help="leave out the power-up and step transients")
    args = parser.parse_args(argv)
    try:
        for name in ("header", "netlist", "dir"):
            if not getattr(args, name):
                raise BenchError(f"no {name}: give --{name} or run under signoff")
        if not math.isfinite(args.vref):
            raise BenchError("no IREF reference voltage: give --vref or the corner parameter vref")
        folder = Path(args.dir)
        netlist = Path(args.netlist).read_text()
        deck = write_deck(folder, Path(args.header).resolve(), netlist, args.vref, unit_current(args.root), root=args.root, settling=args.settling)
        values = run(folder, deck)
        result = figures(values, {load: read_loop(folder, load) for load in RAIL_LOADS}, args.settling)
    except (BenchError, OSError) as error:
        print(f"mcml_bias bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
