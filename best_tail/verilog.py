import argparse
import re
import sys
from pathlib import Path


class VerilogError(Exception):
    pass


# LIBERTY READING

def cell_block(text, cell):
    start = re.search(rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)\s*\{{", text)
    if not start:
        raise VerilogError(f"the Liberty file has no cell {cell}")
    depth, at = 1, start.end()
    while depth:
        if at >= len(text):
            raise VerilogError(f"the cell {cell} is not closed")
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        at += 1
    return text[start.end():at - 1]


def blocks(text, kind):
    for found in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text):
        depth, at = 1, found.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise VerilogError(f"a {kind} group is not closed")
        yield found[1].strip(), text[found.end():at - 1]


def table_values(text, kind):
    for _, body in blocks(text, kind):
        found = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
        if not found:
            raise VerilogError(f"{kind} has no values")
        words = re.findall(r"[^\s,\"\\]+", found[1])
        try:
            return [float(word) for word in words]
        except ValueError:
            raise VerilogError(f"{kind} holds a value that is no number") from None
    raise VerilogError(f"no {kind} table")


def path_delays(liberty_text, cell):
    """{(related, pin): (rise, fall)} in ns, each the table's middle entry.

    A pin with timing groups for several side states (each with its when) gets the slowest of them for
    each edge, since a specify path with no condition must hold in every state."""
    found = {}
    for pin, body in blocks(cell_block(liberty_text, cell), "pin"):
        for _, timing in blocks(body, "timing"):
            related = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', timing)
            if not related:
                raise VerilogError(f"a timing group of {pin} has no related_pin")
            rise, fall = (table_values(timing, f"cell_{edge}") for edge in ("rise", "fall"))
            middle = (rise[len(rise) // 2], fall[len(fall) // 2])
            before = found.get((related[1], pin))
            found[related[1], pin] = middle if before is None else tuple(max(pair) for pair in zip(before, middle))
    if not found:
        raise VerilogError(f"{cell} has no timing arcs")
    return found


# VERILOG

def with_specify(verilog_text, delays):
    body = re.sub(r"\n\s*specify\b.*?\bendspecify\b[^\n]*", "", verilog_text, flags=re.S)
    end = body.rfind("endmodule")
    if end < 0:
        raise VerilogError("the model has no endmodule")
    # A negative table entry becomes 0, since a simulator refuses a negative path delay
    lines = ["", "  specify"]
    lines += [f"    ({related} => {pin}) = ({max(rise, 0):.3f}, {max(fall, 0):.3f});" for (related, pin), (rise, fall) in sorted(delays.items())]
    lines += ["  endspecify"]
    head = body[:end].rstrip("\n")
    return f"{head}\n" + "\n".join(lines) + "\n" + body[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.verilog")
    parser.add_argument("cell")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--model", required=True, help="Verilog model whose functional body is kept")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        liberty_text = Path(args.lib).read_text()
        model = Path(args.model).read_text()
        text = with_specify(model, path_delays(liberty_text, args.cell))
    except OSError as error:
        print(f"verilog: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except VerilogError as error:
        print(f"verilog: {args.lib}: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
