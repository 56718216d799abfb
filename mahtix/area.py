"""Area of the IP from its netlists"""
import argparse
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
LEVELS = [ROOT / "spice" / name for name in ("dco.spice", "divider.spice", "mahtix.spice")]
TOP = "mahtix"

# A transistor takes its fins at the fin pitch by two gate pitches (its gate and half a shared
# diffusion on either side). The kit has no capacitor or resistor device, so a capacitor is taken as
# a finger capacitor at CAP_DENSITY and a resistor is listed without an area.
FIN_PITCH_UM = 0.027
CAP_DENSITY_FF_UM2 = 4.0
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class AreaError(ValueError):
    """A netlist or report that the area cannot be read from."""


@dataclass
class Tally:
    transistors: int = 0
    fins: int = 0
    device_um2: float = 0.0
    capacitance: float = 0.0
    capacitor_um2: float = 0.0
    resistance: float = 0.0
    kit_cells: int = 0
    kit_um2: float = 0.0

    def add(self, other, count=1):
        for name in vars(self):
            setattr(self, name, getattr(self, name) + count * getattr(other, name))

    @property
    def total_um2(self):
        return self.device_um2 + self.capacitor_um2 + self.kit_um2


@dataclass
class Block:
    name: str
    lines: list = field(default_factory=list)


def value(text, params=None):
    """A SPICE value such as 200f, {85f*cscale} or 9.333k; the corner scales count as 1. Returns None
    for a wire load ({cwire})."""
    params = {"cscale": 1.0, "rscale": 1.0} | (params or {})
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
    if text.lower() == "cwire":
        return None
    factors = [part.strip() for part in text.split("*")]
    result = 1.0
    for part in factors:
        if part.lower() in params:
            result *= params[part.lower()]
            continue
        match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", part.lower())
        if not match:
            raise AreaError(f"cannot read the value {text!r}")
        result *= float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    return result


def blocks(texts):
    """Every subcircuit of the given netlist texts, by lower-case name, with its joined lines."""
    found = {}
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        current = None
        for line in joined.split("\n"):
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise AreaError("a .subckt line without a name")
                current = Block(words[1].lower())
                if current.name in found:
                    raise AreaError(f"subcircuit {current.name} is defined twice")
                found[current.name] = current
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current.lines.append(words)
    return found


def kit_areas(lef_text):
    """Area in square micrometres of every macro of a LEF."""
    areas = {}
    for name, width, height in re.findall(r"(?ms)^MACRO\s+(\S+).*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_text):
        areas[name.lower()] = float(width) * float(height)
    if not areas:
        raise AreaError("the LEF has no macro with a size")
    return areas


def gate_pitch(lef_text):
    """The core site's width, one gate pitch, in micrometres."""
    match = re.search(r"(?ms)^SITE\s+asap7sc7p5t\s*$.*?SIZE\s+([\d.]+)\s+BY", lef_text)
    if not match:
        raise AreaError("the LEF has no asap7sc7p5t site")
    return float(match.group(1))


def instance_of(words):
    """The subcircuit that an X line instantiates: its last word that is not a parameter."""
    return [word for word in words[1:] if "=" not in word][-1].lower()


def tally(name, found, kit, pitch, memo=None):
    """The tally of one subcircuit with everything below it."""
    memo = {} if memo is None else memo
    name = name.lower()
    if name in memo:
        return memo[name]
    if name in kit:
        memo[name] = Tally(kit_cells=1, kit_um2=kit[name])
        return memo[name]
    if name not in found:
        raise AreaError(f"no subcircuit or kit cell {name}")
    result = Tally()
    for words in found[name].lines:
        kind = words[0][0].upper()
        if kind == "N":
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1 or not re.fullmatch(r"\d+", fins[0][5:]) or int(fins[0][5:]) < 1:
                raise AreaError(f"{name}: transistor {words[0]} has no fin count")
            count = int(fins[0][5:])
            result.transistors += 1
            result.fins += count
            result.device_um2 += count * FIN_PITCH_UM * 2 * pitch
        elif kind == "C":
            if len(words) < 4:
                raise AreaError(f"{name}: capacitor {words[0]} has no value")
            farads = value(words[3])
            if farads is not None:
                result.capacitance += farads
                result.capacitor_um2 += farads / 1e-15 / CAP_DENSITY_FF_UM2
        elif kind == "R":
            if len(words) < 4:
                raise AreaError(f"{name}: resistor {words[0]} has no value")
            ohms = value(words[3])
            if ohms is None:
                raise AreaError(f"{name}: resistor {words[0]} has a wire load for a value")
            result.resistance += ohms
        elif kind == "X":
            result.add(tally(instance_of(words), found, kit, pitch, memo))
    memo[name] = result
    return result


def children(name, found):
    """(child subcircuit, instance count) of one subcircuit, in the order of their first instance."""
    counts = {}
    for words in found[name.lower()].lines:
        if words[0][0].upper() == "X":
            child = instance_of(words)
            counts[child] = counts.get(child, 0) + 1
    return list(counts.items())


def logic_area(text):
    """The routed logic's standard-cell area and utilisation from the flow bench's printed figures."""
    figures = dict(re.findall(r"^(area_um2|utilization_pct) = (\S+)$", text, re.MULTILINE))
    try:
        area, share = float(figures["area_um2"]), float(figures["utilization_pct"])
    except (KeyError, ValueError) as error:
        raise AreaError("the flow bench's output has no readable area_um2 and utilization_pct") from error
    if not (math.isfinite(area) and area > 0 and 0 < share <= 100):
        raise AreaError(f"the flow's area {area} um2 at {share} % cannot be right")
    return area, share


def rows(found, kit, pitch):
    """Rows of the area table, (name, instances, tally of them all): the top's blocks, with the
    oscillator's parts below it, then the interface cells together."""
    memo = {}

    def row(name, child, count):
        scaled = Tally()
        scaled.add(tally(child, found, kit, pitch, memo), count)
        return name, count, scaled

    table = []
    for child, count in children(TOP, found):
        if child in kit:
            continue
        table.append(row(child, child, count))
        if child == "dco":
            table += [row(f"  {part}", part, number) for part, number in children("dco", found) if part not in kit]
    interface = Tally()
    cells = 0
    for child, count in children(TOP, found):
        if child in kit:
            interface.add(tally(child, found, kit, pitch, memo), count)
            cells += count
    table.append(("interface cells", cells, interface))
    return table, tally(TOP, found, kit, pitch, memo)


def report(table, total, logic, pitch, run):
    lines = ["Area", "====", "",
             "The area below is an estimate from the schematic netlists, since nothing analog is drawn. Each "
             f"transistor takes its fins at the {1e3 * FIN_PITCH_UM:.0f} nm fin pitch by two gate pitches of "
             f"{1e3 * pitch:.0f} nm (the kit's core site). The kit has no capacitor device, so each capacitor is "
             f"counted as a finger capacitor at {CAP_DENSITY_FF_UM2:g} fF/um2, an assumed density; wire loads are "
             "left out. The kit has no resistor device either, so resistors are listed by value without an area. "
             "Kit cells take their LEF size. The routed logic's area is the kit flow's standard-cell area.",
             "", "Generated by ``python3 -m mahtix.area`` (``make area``); do not edit.", "",
             ".. table:: Area by block (schematic estimate)", "",
             "   ====================== ===== ======= ========== ========== ========== ==========",
             "   Block                  Count Devices Fins       Devices    Capacitors Total",
             "                                                   (um2)      (um2)      (um2)",
             "   ====================== ===== ======= ========== ========== ========== =========="]
    def line(name, count, item):
        return (f"   {name:<22} {count:>5} {item.transistors + item.kit_cells:>7} {item.fins:>10} "
                f"{item.device_um2 + item.kit_um2:>10.2f} {item.capacitor_um2:>10.2f} {item.total_um2:>10.2f}")

    lines += [line(name, count, item) for name, count, item in table]
    lines.append(line("analog and interface", "", total))
    if logic is not None:
        area, share = logic
        core = area / (share / 100)
        lines.append(f"   {'routed logic':<22} {1:>5} {'':>7} {'':>10} {area:>10.2f} {'':>10} {core:>10.2f}")
        lines.append(f"   {'whole IP':<22} {'':>5} {'':>7} {'':>10} {'':>10} {'':>10} {total.total_um2 + core:>10.2f}")
    lines.append("   ====================== ===== ======= ========== ========== ========== ==========")
    lines += ["", f"Capacitance counted: {1e12 * total.capacitance:.2f} pF. Resistance listed without area: "
              f"{total.resistance / 1e6:.3f} Mohm in all."]
    if logic is not None:
        lines += ["", f"The routed logic's total is its core at {logic[1]:g} % utilisation, from the flow bench in "
                  f"{run}."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--flow-log", default=None, help="the flow bench's output in a signoff run, for the logic's area")
    parser.add_argument("--run", default="an unnamed run", help="the run that the flow bench's output comes from")
    parser.add_argument("--out", default=str(ROOT / "doc" / "area.rst"))
    args = parser.parse_args()
    leaves = sorted(path for path in Path(args.netlists).glob("*.spice") if path.name != "kitcells.spice")
    if not leaves:
        raise SystemExit(f"area: no netlists in {args.netlists}: run make netlist first")
    if not KIT_LEF.exists():
        raise SystemExit(f"area: no kit LEF at {KIT_LEF}")
    lef = KIT_LEF.read_text()
    found = blocks([path.read_text() for path in leaves + LEVELS])
    pitch = gate_pitch(lef)
    table, total = rows(found, kit_areas(lef), pitch)
    logic = logic_area(Path(args.flow_log).read_text()) if args.flow_log else None
    Path(args.out).write_text(report(table, total, logic, pitch, args.run))
    print(f"area: {total.total_um2:.1f} um2 of analog and interface cells"
          + (f", {logic[0] / (logic[1] / 100):.1f} um2 of routed logic" if logic else "") + f", written to {args.out}")


if __name__ == "__main__":
    main()
