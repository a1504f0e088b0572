import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOAD_CELL = ROOT / "cells" / "mcml_buf_x1" / "mcml_buf_x1.spice"
RAIL_LOADS = {"one": 0.0, "4pf": 4e-12}  # one buffer alone, and 4 pF on each rail beside it
SIZING = ROOT / "cells" / "mcml_bias" / "sizing.toml"
REFERENCE_SEGMENTS = 20  # the swing resistor's count, so IREF follows the same sheet and head resistance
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

def segment_size():
    import tomllib

    with open(SIZING, "rb") as handle:
        segment = tomllib.load(handle)["segment"]
    return float(segment["w_um"]), float(segment["l_um"])


def reference_string(vref):
    w_um, l_um = segment_size()
    lines = [f"vref_fixture ref_0 0 {vref}"]
    for segment in range(REFERENCE_SEGMENTS):
        bottom = "0" if segment == REFERENCE_SEGMENTS - 1 else f"ref_{segment + 1}"
        lines.append(f"xref{segment + 1} ref_{segment} {bottom} 0 rppd w={w_um:g}u l={l_um:g}u")
    lines.append("fref vdd iref vref_fixture -1")
    return "\n".join(lines)


DECK = """mcml_bias bench: operating point, locked range, loop gain, power-up and IREF step

.include {header}
.include {probe}
.include {load}
.param crail=0 vstep=1.0

* SUPPLY AND IREF
vdd vdd 0 dc {{vdd}} pwl 0 0 100n {{vdd}}
{reference}
xbias iref vdd 0 vrfn vrfp rep rep_in swref mcml_bias_probe
vbreak rep_in rep dc 0
iinject vdd rep dc 0
cvrfn vrfn 0 {{crail}}
cvrfp vrfp vdd {{crail}}

* ONE BUFFER ON THE RAILS
xload vdd load_a load_y load_y_n vdd 0 vrfn vrfp mcml_buf_x1
rload load_a vdd 1g

.control
set num_threads=1
set noaskquit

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

* LOOP GAIN
foreach load {loads}
  alterparam crail = $load
  reset
  alter vbreak ac = 1
  ac dec 40 1k 10g
  let loop = v(rep)/v(rep_in)
  let loop_db = db(loop)
  let loop_phase = 180*cph(loop)/pi
  let above = loop_db ge 0
  let crossings = above[0] - above[length(above) - 1]
  let dc_loop_db = loop_db[0]
  print dc_loop_db crossings
  if crossings > 0
    meas ac ugf when loop_db=0 fall=1
    meas ac pm find loop_phase at=ugf
  end
end

* POWER-UP AND IREF STEP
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
.endc
.end
"""


def write_deck(folder, header, netlist_text, vref, iu_guess):
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "mcml_bias_probe.spice"
    probe.write_text(probe_subcircuit(netlist_text))
    step = iu_guess / 40
    low, high = -2.5 * iu_guess, 0.95 * iu_guess
    count_low = round(-low / step)
    # The reference steps by 10 % at 3 us, for the settling after a load step
    reference = reference_string(vref).replace(f"vref_fixture ref_0 0 {vref}", f"vref_fixture ref_0 0 dc {vref} pwl 0 {vref} 3u {vref} 3.001u {{{vref}*vstep}}")
    deck = DECK.format(
        header=header, probe=probe.name, load=LOAD_CELL, reference=reference,
        inject_low=f"{low:.4e}", inject_high=f"{high:.4e}", inject_step=f"{step:.4e}", inject_zero=count_low,
        loads=" ".join(f"{value:g}" for value in RAIL_LOADS.values()),
    )
    (folder / "mcml_bias_bench.sp").write_text(deck)
    return folder / "mcml_bias_bench.sp"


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


def figures(values):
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

    crossings = per_load(values, "crossings")
    margins = {}
    ugf = iter(values.get("ugf", []))
    pm = iter(values.get("pm", []))
    for load, count in crossings.items():
        result[f"loop_gain_db_{load}"] = per_load(values, "dc_loop_db")[load]
        if count > 0:
            result[f"ugf_mhz_{load}"] = next(ugf) / 1e6
            margins[load] = result[f"phase_margin_deg_{load}"] = next(pm)
        else:
            result[f"phase_margin_deg_{load}_defined"] = 0
    if len(margins) == len(RAIL_LOADS):
        result["phase_margin_deg"] = min(margins.values())
    else:
        result["phase_margin_deg_defined"] = 0

    up, step = per_load(values, "last_up"), per_load(values, "last_step")
    for load in RAIL_LOADS:
        result[f"settle_power_up_ns_{load}"] = up[load] * 1e9
        result[f"settle_step_ns_{load}"] = step[load] * 1e9
    result["settle_power_up_ns"] = max(up.values()) * 1e9
    result["settle_step_ns"] = max(step.values()) * 1e9
    return result


def unit_current():
    import tomllib

    with open(ROOT / "cells" / "unit.toml", "rb") as handle:
        return float(tomllib.load(handle)["current_ua"]) * 1e-6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/mcml_bias_bench.py")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "nan")))
    args = parser.parse_args(argv)
    try:
        for name in ("header", "netlist", "dir"):
            if not getattr(args, name):
                raise BenchError(f"no {name}: give --{name} or run under signoff")
        if not math.isfinite(args.vref):
            raise BenchError("no IREF reference voltage: give --vref or the corner parameter vref")
        folder = Path(args.dir)
        netlist = Path(args.netlist).read_text()
        deck = write_deck(folder, Path(args.header).resolve(), netlist, args.vref, unit_current())
        result = figures(run(folder, deck))
    except (BenchError, OSError) as error:
        print(f"mcml_bias bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
