"""Ring oscillator leaves"""
from .sheet import Sheet

# Delay cell sizes, also scaled into the replica
PAIR = 256
CROSS = 128
LOAD = 96
TAIL = 128


def dco_cell():
    sheet = Sheet("dco_cell", "Ring delay cell", [
        ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
        ("ipin", "nbias"), ("ipin", "pbias"), ("iopin", "vdd"), ("iopin", "vss")])
    sheet.table(f"""
    N1  nmos_slvt  {PAIR}   outn  inp    tail  weak inversion, gm/I near 23 per volt
    N2  nmos_slvt  {PAIR}   outp  inn    tail  matches N1
    N3  pmos_slvt  {LOAD}   outn  pbias  vdd   fallback current at ss with pbias above 0.15 V
    N4  pmos_slvt  {LOAD}   outp  pbias  vdd   matches N3
    N5  nmos_lvt   {TAIL}   tail  nbias  vss   1.2 mA, 10.7 times the nbias diode
    N6  nmos_slvt  {CROSS}  outn  outp   tail  half the pair, lifts the cell gain from 2.1 to 3.4
    N7  nmos_slvt  {CROSS}  outp  outn   tail  matches N6
    """)
    sheet.wire_loads(["tail"])
    return sheet


def cap_bank():
    sheet = Sheet("cap_bank", "Ring node capacitor bank",
                  [("iopin", "p"), ("iopin", "n")] + [("ipin", f"b{bit}") for bit in range(5)] + [("iopin", "vss")])
    sheet.cap("{100f*cscale}", "p", "vss", "puts band 0 at 5.3 GHz")
    sheet.cap("{100f*cscale}", "n", "vss", "matches C1")

    # Add the binary-weighted bits of 6 fF units
    for bit in range(5):
        weight = 2 ** bit
        reason = "bit 0, one unit of 6 fF" if bit == 0 else f"bit {bit}, {weight} units"
        sheet.cap(f"{{{6 * weight}f*cscale}}", "p", f"plate_p{bit}", reason)
        sheet.cap(f"{{{6 * weight}f*cscale}}", "n", f"plate_n{bit}", reason)
        sheet.fet("nmos_slvt", 2 * weight, f"plate_p{bit}", f"b{bit}", f"plate_n{bit}",
                  "about 6 ps with its capacitors" if bit == 0 else f"{weight} times bit 0 for equal RC")

    # Bias the plates
    for bit in range(5):
        sheet.res("{100k*rscale}", f"plate_p{bit}", "vss", "DC level for the plate, far above 1/wC")
        sheet.res("{100k*rscale}", f"plate_n{bit}", "vss", f"matches R{1 + 2 * bit}")

    sheet.wire_loads([f"plate_{side}{bit}" for bit in range(5) for side in "pn"])
    return sheet


def fine_dac():
    ports = [("ipin", f"un{unit}") for unit in range(15)] + [("ipin", f"ln{bit}") for bit in range(6)]
    sheet = Sheet("fine_dac", "Fine current DAC", ports + [
        ("ipin", "pref"), ("ipin", "en"), ("opin", "nbias"), ("iopin", "vdd"), ("iopin", "vss")])
    sheet.table("""
    N1  pmos_lvt  24   nbias     pref      vdd  6 Iref, 120 uA into the nbias diode
    N2  nmos_lvt  12   nbias     nbias     vss  mirror input, 1/10.7 of a cell tail
    N3  pmos_lvt  1    scale     pref      vdd  Iref / 4 for the scaled reference
    N4  nmos_lvt  480  scale     scale     vss  one fin of it sets the LSB, 9 % fine range
    N5  pmos_lvt  1    enable_n  en        vdd  inverter, minimum
    N6  nmos_lvt  1    enable_n  en        vss  inverter, minimum
    N7  nmos_lvt  16   nbias     enable_n  vss  holds nbias under 50 mV even if N1 stays on
    """)

    # Add the unary elements of 64 LSB
    for unit in range(15):
        sheet.fet("nmos_rvt", 4, "nbias", f"un{unit}", f"unary{unit}", "rvt for low leakage, 4 fins for a small drop")
        sheet.fet("nmos_lvt", 64, f"unary{unit}", "scale", "vss", "64 LSB")

    # Add the binary elements
    for bit in range(6):
        if bit == 5:
            sheet.fet("nmos_rvt", 2, "nbias", "ln5", "binary5", "rvt for low leakage, drop matched to the unary switch")
        else:
            sheet.fet("nmos_rvt", 1, "nbias", f"ln{bit}", f"binary{bit}", "rvt for low leakage")
        sheet.fet("nmos_lvt", 2 ** bit, f"binary{bit}", "scale", "vss", f"{2 ** bit} LSB")

    sheet.cap("{500f*cscale}", "nbias", "vss", "holds nbias against ring kickback")
    sheet.wire_loads(["scale", "enable_n"] + [f"unary{unit}" for unit in range(15)] + [f"binary{bit}" for bit in range(6)])
    return sheet


def replica_bias():
    sheet = Sheet("replica_bias", "Replica bias", [
        ("ipin", "nbias"), ("ipin", "t0"), ("ipin", "t1"), ("ipin", "t2"), ("ipin", "t3"), ("ipin", "fallback"),
        ("opin", "pbias"), ("opin", "rep"), ("opin", "swref"), ("iopin", "vdd"), ("iopin", "vss")])
    sheet.group("quarter-size replica cell")
    sheet.fet("pmos_slvt", LOAD // 4, "rep", "pbias", "vdd", "quarter of a cell load")
    sheet.fet("nmos_slvt", (PAIR + CROSS) // 4, "rep", "vdd", "replica_tail", "quarter of the pair and cross devices that are on")
    sheet.fet("nmos_lvt", TAIL // 4, "replica_tail", "nbias", "vss", "quarter of a cell tail")
    sheet.table("""
    * swing reference ladder
    N4   pmos_lvt   4     ladder_top    fallback    vdd           2 mV drop in series with the ladder
    R1   {373.3k*rscale}  vdd           ladder_top                adds 200 mV in fallback
    R2   {160k*rscale}    ladder_top    swref                     200 mV below vdd
    R3   {200k*rscale}    swref         target                    halves swref
    R4   {200k*rscale}    target        vss                       halves swref
    C1   {50f*cscale}     swref         vss                       absorbs comparator kickback, 5 ns
    C2   {50f*cscale}     target        vss                       absorbs amplifier input kick
    * trimmed sense divider
    R5   {265.6k*rscale}  rep           trim3                     upper half at code 8
    R6   {153.6k*rscale}  trim3         trim2                     8 trim steps
    N5   nmos_slvt  8     trim3         t3          trim2         on resistance under 10 % of its resistor
    R7   {76.8k*rscale}   trim2         trim1                     4 trim steps
    N6   nmos_slvt  8     trim2         t2          trim1         on resistance under 10 % of its resistor
    R8   {38.4k*rscale}   trim1         trim0                     2 trim steps
    N7   nmos_slvt  4     trim1         t1          trim0         on resistance under 10 % of its resistor
    R9   {19.2k*rscale}   trim0         sense                     one trim step, about 11 mV
    N8   nmos_slvt  4     trim0         t0          sense         on resistance under 10 % of its resistor
    R10  {400k*rscale}    sense         vss                       0.6 uA, 0.2 % of the replica current
    * error amplifier
    N9   nmos_lvt   6     amp_bias      nbias       vss           60 uA copied from nbias, for a fast replica loop
    N10  pmos_lvt   4     amp_bias      amp_bias    vdd           diode for the amplifier tail
    N11  pmos_lvt   4     amp_tail      amp_bias    vdd           copies N10
    N12  pmos_slvt  8     amp_mirror    sense       amp_tail      slvt for inputs down to 0.13 V
    N13  pmos_slvt  8     pbias         target      amp_tail      matches N12
    N14  nmos_slvt  8     amp_mirror    amp_mirror  vss           low Vgs keeps N12 saturated at 0.15 V input
    N15  nmos_slvt  8     pbias         amp_mirror  vss           matches N14, pulls pbias to 0.03 V
    C3   {250f*cscale}    pbias         vdd                       dominant pole, about 3 ns, to vdd so the loads ride supply steps
    """)
    sheet.wire_loads(["replica_tail", "ladder_top", "target", "trim3", "trim2", "trim1", "trim0",
                      "sense", "amp_tail", "amp_mirror", "amp_bias"])
    return sheet


SHEETS = [dco_cell, cap_bank, fine_dac, replica_bias]
