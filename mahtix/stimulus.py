"""Reference, reset and register-port sources for the loop decks"""

PERIOD = 4e-9
REF_EDGE = 30e-12
PORT_EDGE = 20e-12
RESET_RELEASE = 0.5e-9
# The preset word leaves the port this long after rst_n rises, well before the first write
PRESET_END = RESET_RELEASE + 0.2e-9

# Register map of the logic
CTRL, BAND, FINE, TRIM, NDIV = 0, 1, 2, 3, 4
MANUAL = 1 << 5
DCO_EN = 1 << 4


def control(fallback, run, gear):
    """CTRL word for the register-driven loop: manual, oscillator enabled, the mode, gear and run."""
    return MANUAL | DCO_EN | fallback << 3 | gear << 1 | run


def stepped(steps, edge):
    """PWL points of a line that holds each value of (time, value) from its time, moving to it over
    `edge`, from time zero at the first value."""
    points, last = [], None
    for time, value in steps:
        if last is None:
            points.append((0.0, value))
        elif value != last:
            points += [(time, last), (time + edge, value)]
        last = value
    return points


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def reference_source(edges, vdd, stop):
    """Vref as a PWL with REF_EDGE edges and 50 % duty, rising at each of edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd),
                   (fall + REF_EDGE / 2, 0.0)]
    points = [point for point in points if point[0] <= stop]
    pairs = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
    return f"Vref refsrc 0 PWL({pairs})"


def preset_word(fallback, band, fine, trim=8):
    """Address and data that the preset wrapper of the logic reads in reset: trim on reg_addr and
    {fallback, band, fine} on reg_wdata."""
    if not (0 <= band < 32 and 0 <= fine < 1024 and 0 <= trim < 16 and fallback in (0, 1)):
        raise ValueError(f"preset out of range: fallback {fallback}, band {band}, fine {fine}, trim {trim}")
    return trim, fallback << 15 | band << 10 | fine


def port_sources(writes, edges, vdd, preset=None, listen=None):
    """PWL sources for reset and the register port: rst_n starts low, so that the logic's first
    evaluation resets it, and rises before the first edge. Each write (edge index, address, data) is
    set up half a period before its edge and held half a period after. A preset (address, data) from
    preset_word stands on the port while rst_n is low, with reg_sel low. With listen, an address,
    the port reads that address from PRESET_END on, except during the writes."""
    names = ["reg_sel", "reg_write"] + [f"reg_addr{k}" for k in range(4)] + [f"reg_wdata{k}" for k in range(16)]
    windows = sorted((edges[index] - PERIOD / 2, address, data) for index, address, data in writes)
    if windows and preset is not None and windows[0][0] <= PRESET_END:
        raise ValueError(f"a write at {windows[0][0]:.3g} s overlaps the preset, which stands until {PRESET_END:.3g} s")
    if listen is not None and not 0 <= listen < 16:
        raise ValueError(f"address {listen} is outside the register map")
    changes = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)]}
    for name in names:
        levels = []
        rest = 0
        if listen is not None and name == "reg_sel":
            rest = 1
        elif listen is not None and name.startswith("reg_addr"):
            rest = listen >> int(name[8:]) & 1
        if preset is not None and name.startswith("reg_addr"):
            levels = [(0.0, preset[0] >> int(name[8:]) & 1), (PRESET_END, rest)]
        elif preset is not None and name.startswith("reg_wdata"):
            levels = [(0.0, preset[1] >> int(name[9:]) & 1), (PRESET_END, 0)]
        elif rest:
            levels = [(PRESET_END, 1)]
        for start, address, data in windows:
            if name in ("reg_sel", "reg_write"):
                bit = 1
            elif name.startswith("reg_addr"):
                bit = address >> int(name[8:]) & 1
            else:
                bit = data >> int(name[9:]) & 1
            levels.append((start, bit))
            levels.append((start + PERIOD, rest))
        # A write that starts where the last one ends replaces its closing level
        merged = {}
        for time, bit in levels:
            merged[round(time, 15)] = bit
        changes[name] = ([] if 0.0 in merged else [(0.0, 0)]) + sorted(merged.items())
    lines = []
    for name, steps in changes.items():
        points, last = [(0.0, steps[0][1] * vdd)], steps[0][1]
        for time, bit in steps[1:]:
            if bit != last:
                points += [(time, last * vdd), (time + PORT_EDGE, bit * vdd)]
                last = bit
        pairs = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
        lines.append(f"Vc{name} c_{name} 0 PWL({pairs})")
    return "\n".join(lines)
