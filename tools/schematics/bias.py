"""Bias and swing comparator leaves"""
from .sheet import Sheet


def sc_bias():
    sheet = Sheet("sc_bias", "Switched-capacitor bias", [
        ("ipin", "clk"), ("ipin", "en"), ("ipin", "fallback"), ("opin", "pref"), ("iopin", "vdd"), ("iopin", "vss")])

    # Keep N19 to N23 out of sequence to hold the device names of the committed netlist
    sheet.table("""
    * clock phases
    N1   pmos_lvt   4   clkb       clk       vdd        drives both phase inverters
    N2   nmos_lvt   4   clkb       clk       vss        drives both phase inverters
    N3   pmos_lvt   8   charge     clkb      vdd        fast rise opens the charge switch first
    N4   nmos_rvt   1   charge     clkb      vss        slow fall closes the charge switch late
    N5   pmos_rvt   1   reset      clkb      vdd        slow rise closes the reset switch late
    N6   nmos_lvt   4   reset      clkb      vss        fast fall opens the reset switch first
    * switched capacitor
    N7   pmos_slvt  64  top        charge    x          tau 0.25 ns on 550 fF at ss with 0.33 V of drive
    N8   nmos_slvt  16  top        reset     vss        tau 0.2 ns on 550 fF at ss
    N9   nmos_slvt  16  extra      fallback  vss        grounds C2 in fallback at full gate drive
    C1   {221f*cscale}  top        vss                  20 uA at 0.35 V and 250 MHz with switch parasitics
    C2   {235f*cscale}  top        extra                6 % over C1 covers amplifier gain and switch parasitics
    * reference ladder
    R1   {350k*rscale}  vdd        vref                 vref at half vdd, 1 uA
    R2   {350k*rscale}  vref       vss                  vref at half vdd, 1 uA
    C3   {200f*cscale}  vref       vss                  holds vref against gate kickback
    * error amplifier
    N10  pmos_slvt  2   mirror     x         pairleft   slvt leaves tail headroom at 0.665 V
    N20  pmos_slvt  2   pairleft   x         tail       stacked for gain, ratio error below 1 %
    N11  pmos_slvt  2   gate       vref      pairright  slvt leaves tail headroom at 0.665 V
    N21  pmos_slvt  2   pairright  vref      tail       stacked for gain, ratio error below 1 %
    N12  nmos_slvt  4   mirror     mirror    loadleft   mirror sits mid-range of the gate
    N22  nmos_slvt  4   loadleft   mirror    vss        stacked for gain
    N13  nmos_slvt  4   gate       mirror    loadright  mirror sits mid-range of the gate
    N23  nmos_slvt  4   loadright  mirror    vss        stacked for gain
    N14  pmos_lvt   1   tail       enb       vdd        a few uA from 0.1 V of headroom
    N15  pmos_lvt   1   enb        en        vdd        static enable inverter
    N19  nmos_lvt   1   enb        en        vss        static enable inverter
    * current source and hold
    N16  pmos_lvt   4   x          gate      vdd        same device as the 4-fin mirror
    C4   {10p*cscale}   x          vss                  dominant pole, 7 mV of ripple
    * disable
    N17  pmos_lvt   1   gate       en        vdd        pulls the gate off when disabled
    N18  pmos_lvt   2   pref       en        vdd        pulls pref off when disabled
    * output filter
    R3   {60k*rscale}   gate       filter               15 ns first section
    C5   {250f*cscale}  filter     vdd                  15 ns first section
    R4   {60k*rscale}   filter     pref                 15 ns second section
    C6   {250f*cscale}  pref       vdd                  15 ns second section, swamps mirror gates
    """)
    sheet.wire_loads(["clkb", "charge", "reset", "top", "extra", "vref", "x", "mirror", "gate", "tail", "enb",
                      "filter", "pairleft", "pairright", "loadleft", "loadright"])
    return sheet


def swing_cmp():
    sheet = Sheet("swing_cmp", "Swing comparator", [
        ("ipin", "clk"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")])
    sheet.table("""
    * input stage
    N1   nmos_lvt   16  tail     clk   vss      as wide as one side of the pair
    N2   nmos_slvt  16  left     inp   tail     16 fins for about 5 mV offset sigma
    N3   nmos_slvt  16  right    inn   tail     16 fins for about 5 mV offset sigma
    * regenerative latch
    N4   nmos_lvt   8   outn     outp  left     half the pair keeps the pair in control
    N5   nmos_lvt   8   outp     outn  right    half the pair keeps the pair in control
    N6   pmos_lvt   4   outn     outp  vdd      half the NMOS latch for a fast rise
    N7   pmos_lvt   4   outp     outn  vdd      half the NMOS latch for a fast rise
    * precharge
    N8   pmos_lvt   1   outn     clk   vdd      precharge within half a cycle
    N9   pmos_lvt   1   outp     clk   vdd      precharge within half a cycle
    N10  pmos_lvt   1   left     clk   vdd      precharge within half a cycle
    N11  pmos_lvt   1   right    clk   vdd      precharge within half a cycle
    * set-reset latch
    N12  pmos_lvt   2   out      outn  vdd      drives one INVx1 input
    N13  pmos_lvt   2   out      hold  vdd      drives one INVx1 input
    N14  nmos_lvt   2   out      hold  setmid   stacked pair matches the PMOS
    N15  nmos_lvt   2   setmid   outn  vss      at the rail, so its load on outn ignores the state
    N16  pmos_lvt   2   hold     outp  vdd      mirrors the out NAND, equal latch loads
    N17  pmos_lvt   2   hold     out   vdd      mirrors the out NAND, equal latch loads
    N18  nmos_lvt   2   hold     out   holdmid  mirrors the out NAND, equal latch loads
    N19  nmos_lvt   2   holdmid  outp  vss      at the rail, so its load on outp ignores the state
    """)
    sheet.wire_loads(["tail", "left", "right", "outn", "outp", "hold", "setmid", "holdmid"])
    return sheet


SHEETS = [sc_bias, swing_cmp]
