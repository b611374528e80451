# ============================================================================
# area.py  Device area of an undrawn block from its netlist
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

CAPACITORS  = {"cap_cmim"}
RESISTORS   = {"rhigh", "rppd"}
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

DIFFUSION_UM    = 0.48
CMIM_F_PER_UM2  = 1.5e-15
CMIM_F_PER_UM   = 40e-18

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(path):
    """Join continuation lines and drop comments, keeping each line's number."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def block_lines(path, block):
    inside = False
    found = []
    for number, text in logical_lines(path):
        words = text.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == block.lower():
            inside = True
        elif inside and words[0] == ".ends":
            return found
        elif inside:
            found.append((number, text))
    raise NetlistError(f"{path}: no complete .subckt {block}")


def device(path, number, text):
    """Model and sizes of one instance line, in um."""
    where = f"{path}:{number}"
    words = re.sub(r"\s*=\s*", "=", text).split()
    if words[0][0].lower() != "x":
        raise NetlistError(f"{where}: no area rule for the element {words[0]}")
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, named = words[:first], words[first:]
    model = positional[-1].lower()
    if len(positional) < 2 or model not in CAPACITORS | RESISTORS | TRANSISTORS:
        raise NetlistError(f"{where}: no area rule for {words[0]} of {positional[-1]}")

    parameters = {}
    for word in named:
        key, equals, text_value = word.partition("=")
        try:
            if not equals or not key:
                raise ValueError(word)
            parameters[key.lower()] = value(text_value)
        except ValueError:
            raise NetlistError(f"{where}: {words[0]} has {word}, which is not a parameter with a number") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: {words[0]} has no {key}")

    width = parameters["w"] * 1e6
    length = parameters["l"] * 1e6
    fingers = parameters.get("ng", 1.0)
    copies = parameters.get("m", 1.0)
    if width <= 0 or length <= 0 or fingers < 1 or fingers != int(fingers) or copies < 1 or copies != int(copies):
        raise NetlistError(f"{where}: {words[0]} has an impossible size")
    return model, width, length, int(fingers), int(copies)


# ----------------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------------

def areas(path, block):
    totals = {"cap_count": 0, "cap_um2": 0.0, "cap_f": 0.0,
              "res_count": 0, "res_um2": 0.0,
              "mos_count": 0, "gate_um2": 0.0, "active_um2": 0.0}
    for number, text in block_lines(path, block):
        if text.startswith("."):
            raise NetlistError(f"{path}:{number}: {text.split()[0]} inside {block}")
        model, width, length, fingers, copies = device(path, number, text)

        if model in CAPACITORS:
            totals["cap_count"] += copies
            totals["cap_um2"] += copies * width * length
            totals["cap_f"] += copies * (CMIM_F_PER_UM2 * width * length + CMIM_F_PER_UM * 2 * (width + length))
        elif model in RESISTORS:
            totals["res_count"] += copies
            totals["res_um2"] += copies * width * length
        else:
            # Neighbouring fingers share a diffusion, so ng fingers have
            # ng + 1 of them.
            totals["mos_count"] += copies
            totals["gate_um2"] += copies * width * length
            totals["active_um2"] += copies * (width / fingers) * (fingers * length + (fingers + 1) * DIFFUSION_UM)
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("block")
    arguments = parser.parse_args()

    try:
        totals = areas(arguments.netlist, arguments.block)
    except (NetlistError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    rows = [("cap_cmim", totals["cap_count"], f"{totals['cap_um2']:.1f}", "um2"),
            ("rhigh, rppd", totals["res_count"], f"{totals['res_um2']:.1f}", "um2"),
            ("transistor gates", totals["mos_count"], f"{totals['gate_um2']:.1f}", "um2"),
            ("transistor active", totals["mos_count"], f"{totals['active_um2']:.1f}", "um2"),
            ("cap_cmim capacitance", totals["cap_count"], f"{totals['cap_f'] * 1e12:.3f}", "pF")]
    print(f"{arguments.block} ({arguments.netlist})")
    print(f"  {'part':<22}{'devices':>8}{'value':>12}")
    for label, count, figure, unit in rows:
        print(f"  {label:<22}{count:>8}{figure:>12} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
