"""Divider leaves"""
from .sheet import Sheet

COUNTER = ["series pair, pin rate only", "minimum, pin rate only", "precharge, pin rate only",
           "series pair, pin rate only", "minimum, pin rate only", "series pair, pin rate only"]
RETIMER = ["half-period setup at 5 GHz ss", "half-period setup at 5 GHz ss", "precharge within half a period",
           "series pair at clock rate", "drives the output inverter", "series pair at clock rate"]


def output_stages(sheet, flop, clock, stage1, out, vt, fins, reasons):
    """Precharge and output stages of a positive-edge TSPC flop"""
    nmos, pmos = f"nmos_{vt}", f"pmos_{vt}"
    stage2, stack2, stack3 = f"{flop}_s2", f"{flop}_t2", f"{flop}_t3"
    sheet.fet(pmos, fins[0], stage2, clock, "vdd", reasons[0])
    sheet.fet(nmos, fins[1], stage2, stage1, stack2, reasons[1])
    sheet.fet(nmos, fins[1], stack2, clock, "vss", reasons[1])
    sheet.fet(pmos, fins[2], out, stage2, "vdd", reasons[2])
    sheet.fet(nmos, fins[3], out, clock, stack3, reasons[3])
    sheet.fet(nmos, fins[3], stack3, stage2, "vss", reasons[3])


def flop(sheet, name, clock, data, out, vt, fins, reasons):
    """Positive-edge TSPC flop with an inverting first stage"""
    stage1, stack1 = f"{name}_s1", f"{name}_p"
    sheet.fet(f"pmos_{vt}", fins[0], stack1, data, "vdd", reasons[0])
    sheet.fet(f"pmos_{vt}", fins[0], stage1, clock, stack1, reasons[0])
    sheet.fet(f"nmos_{vt}", fins[1], stage1, data, "vss", reasons[1])
    output_stages(sheet, name, clock, stage1, out, vt, fins[2:], reasons[2:])


def mux(sheet, out, select, select_n, high, low):
    """Transmission-gate multiplexer, out = high while select is high"""
    for gate, gate_n, data in ((select, select_n, high), (select_n, select, low)):
        sheet.fet("nmos_lvt", 1, out, gate, data, "feedback has a whole pin period")
        sheet.fet("pmos_lvt", 1, out, gate_n, data, "feedback has a whole pin period")


def prescaler():
    sheet = Sheet("prescaler", "Divide-by-2/3 prescaler", [
        ("ipin", "clk"), ("ipin", "mc"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")])
    sheet.table("""
    * state a, next a = NOR(a, b)
    N1  pmos_slvt  3  a_p   a    vdd  three in series, 5 GHz at ss
    N2  pmos_slvt  3  a_q   b    a_p  three in series, 5 GHz at ss
    N3  pmos_slvt  3  a_s1  clk  a_q  three in series, 5 GHz at ss
    N4  nmos_slvt  2  a_s1  a    vss  parallel pull-down, fast enough
    N5  nmos_slvt  2  a_s1  b    vss  parallel pull-down, fast enough
    """)
    output_stages(sheet, "a", "clk", "a_s1", "a", "slvt", [2, 2, 3, 2], [
        "precharge within half a period", "two in series, 5 GHz at ss", "drives three gates", "two in series, holds a low"])
    sheet.table("""
    * state b, next b = a and mc
    N12  pmos_slvt  2  b_p   a    vdd  parallel pull-up
    N13  pmos_slvt  2  b_p   mc   vdd  parallel pull-up
    N14  pmos_slvt  2  b_s1  clk  b_p  two in series, 5 GHz at ss
    N15  nmos_slvt  3  b_s1  a    b_n  two in series, 5 GHz at ss
    N16  nmos_slvt  3  b_n   mc   vss  two in series, 5 GHz at ss
    """)
    output_stages(sheet, "b", "clk", "b_s1", "bn", "slvt", [2, 2, 2, 2], [
        "precharge within half a period", "two in series, 5 GHz at ss", "light load, one inverter", "two in series, light load"])
    sheet.table("""
    * inversion and output
    N23  pmos_slvt  2  b    bn  vdd  drives one gate pair
    N24  nmos_slvt  2  b    bn  vss  drives one gate pair
    N25  pmos_slvt  4  out  a   vdd  drives five counter flops
    N26  nmos_slvt  4  out  a   vss  drives five counter flops
    """)

    sheet.wire_loads(["a", "a_s1", "a_p", "a_q", "a_s2", "a_t2", "a_t3", "b", "bn", "b_s1", "b_p", "b_n",
                      "b_s2", "b_t2", "b_t3"])
    return sheet


def swallow():
    sheet = Sheet("swallow", "Swallow counter", [
        ("ipin", "clk"), ("ipin", "pin"), ("ipin", "p0"), ("ipin", "p1"), ("ipin", "p2"), ("ipin", "p3"),
        ("ipin", "s"), ("opin", "mc"), ("opin", "div"), ("iopin", "vdd"), ("iopin", "vss")], [
        "The counter is a five-stage twisted ring whose feedback taps move with P.",
        "The mark and y3 or y5 terms of stage 1 clear every lock-up state left by power-up.",
        "Only p3 and p0 are decoded because they tell P = 6 to 9 apart. p1 and p2 are not used.",
        "The retimer samples on the falling clock edge, half a period from the counter transition."])
    sheet.table("""
    * program decode
    N1   pmos_lvt  1  p3n    p3    vdd   static level
    N2   nmos_lvt  1  p3n    p3    vss   static level
    N3   pmos_lvt  1  p0n    p0    vdd   static level
    N4   nmos_lvt  1  p0n    p0    vss   static level
    """)
    sheet.group("tap select on p3")
    mux(sheet, "tapb", "p3", "p3n", "q4", "y3")
    mux(sheet, "tapx", "p3", "p3n", "y5", "q4")
    sheet.group("tap select on p0")
    mux(sheet, "tapa", "p0", "p0n", "tapx", "tapb")
    sheet.table("""
    * counter stage 1
    N17  pmos_lvt  2  c1_m   mark  vdd   four in series at worst
    N18  pmos_lvt  2  c1_c   tapa  c1_m  four in series at worst
    N19  pmos_lvt  2  c1_c   tapb  c1_m  four in series at worst
    N20  pmos_lvt  2  c1_k   y3    c1_m  four in series at worst
    N21  pmos_lvt  2  c1_c   y5    c1_k  four in series at worst
    N22  pmos_lvt  2  c1_s1  pin   c1_c  four in series at worst
    N23  nmos_lvt  1  c1_s1  tapa  c1_n  three in series, pin rate only
    N24  nmos_lvt  1  c1_n   tapb  c1_o  three in series, pin rate only
    N25  nmos_lvt  1  c1_o   y3    vss   three in series, pin rate only
    N26  nmos_lvt  1  c1_o   y5    vss   three in series, pin rate only
    N27  nmos_lvt  1  c1_s1  mark  vss   single pull-down
    """)
    output_stages(sheet, "c1", "pin", "c1_s1", "y1", "lvt", [1, 1, 2, 1], [
        "precharge, pin rate only", "series pair, pin rate only",
        "drives four loads and the retimer", "series pair, pin rate only"])
    for stage in range(2, 6):
        sheet.group(f"counter stage {stage}")
        flop(sheet, f"c{stage}", "pin", f"y{stage - 1}", f"y{stage}", "lvt", [1] * 6, COUNTER)
    sheet.table("""
    * mark and modulus control
    N70  pmos_lvt   1  q4      y4    vdd     tap drive only
    N71  nmos_lvt   1  q4      y4    vss     tap drive only
    N72  pmos_lvt   1  mark_p  y1    vdd     pin rate only
    N73  pmos_lvt   1  mark    y2    mark_p  pin rate only
    N74  nmos_lvt   1  mark    y1    vss     pin rate only
    N75  nmos_lvt   1  mark    y2    vss     pin rate only
    N76  pmos_lvt   1  mcn     s     vdd     mc settles within a pin period
    N77  pmos_lvt   1  mcn     mark  vdd     mc settles within a pin period
    N78  nmos_lvt   1  mcn     s     mc_n    mc settles within a pin period
    N79  nmos_lvt   1  mc_n    mark  vss     mc settles within a pin period
    N80  pmos_lvt   1  mc      mcn   vdd     one prescaler gate pair
    N81  nmos_lvt   1  mc      mcn   vss     one prescaler gate pair
    * retimer
    N82  pmos_slvt  2  clkn    clk   vdd     drives four retimer gates
    N83  nmos_slvt  2  clkn    clk   vss     drives four retimer gates
    """)
    flop(sheet, "r", "clkn", "y1", "divn", "slvt", [2] * 6, RETIMER)
    sheet.table("""
    N93  pmos_slvt  3  div  divn  vdd  drives detector and logic buffer
    N94  nmos_slvt  3  div  divn  vss  drives detector and logic buffer
    """)
    sheet.wire_loads(sheet.internal_nets())
    return sheet


SHEETS = [prescaler, swallow]
