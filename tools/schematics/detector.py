"""Phase detector and clock buffer leaves"""
from .sheet import Sheet

BUFFER_PORTS = [("ipin", "in"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")]


def leaf(name, title, ports, rows, first=None):
    sheet = Sheet(name, title, ports)
    sheet.table(rows)
    sheet.wire_loads(sheet.internal_nets(), "local wire load", first)
    return sheet


def ref_buf():
    return leaf("ref_buf", "Reference buffer", BUFFER_PORTS, """
    N1  nmos_lvt  6   mid  in   vss  fast first stage, light on 50 ohm
    N2  pmos_lvt  6   mid  in   vdd  equal to the NMOS, threshold at vdd/2
    N3  nmos_lvt  16  out  mid  vss  fall under 10 ps into about 3 fF
    N4  pmos_lvt  16  out  mid  vdd  rise under 10 ps into about 3 fF
    """)


def outbuf():
    return leaf("outbuf", "Output buffer", BUFFER_PORTS, """
    N1  nmos_lvt  3   mid  in   vss  light load on the d2c output
    N2  pmos_lvt  3   mid  in   vdd  equal to the NMOS for 50 % duty
    N3  nmos_lvt  10  out  mid  vss  drives BUFx12f input and 1 fF
    N4  pmos_lvt  10  out  mid  vdd  equal to the NMOS for 50 % duty
    """)


def d2c():
    return leaf("d2c", "Differential to CMOS converter", [
        ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")], """
    N1  nmos_slvt  2  mirror  inp     tail  few fins to keep ring load low
    N2  nmos_slvt  2  amp     inn     tail  equal to the inp side
    N3  nmos_lvt   4  tail    mirror  vss   gate on the mirror, centres the output level
    N4  pmos_slvt  1  mirror  mirror  vdd   one fin keeps the mirror near vdd/2
    N5  pmos_slvt  1  amp     mirror  vdd   equal to the diode for a centred output
    N6  nmos_lvt   1  ampb    amp     vss   small gate load on the amplifier
    N7  pmos_lvt   1  ampb    amp     vdd   threshold set for 50 % duty
    N8  nmos_lvt   2  out     ampb    vss   drives a few fins of next stage
    N9  pmos_lvt   2  out     ampb    vdd   equal to the NMOS for 50 % duty
    """)


def bbpd():
    # Number the wire loads from C3, after Cvref and Rdelay, to keep the device names of the committed netlist
    return leaf("bbpd", "Bang-bang phase detector", [
        ("ipin", "ref"), ("ipin", "div"), ("opin", "early"), ("iopin", "vdd"), ("iopin", "vss")], """
    * divider buffer
    N1      nmos_lvt   1   divb      div       vss       minimum, light load on the divider
    N2      pmos_lvt   1   divb      div       vdd       minimum, light load on the divider
    N3      nmos_lvt   2   divd      divb      vss       two fins set the delay that cancels the aperture
    N4      pmos_lvt   2   divd      divb      vdd       two fins set the delay that cancels the aperture
    * sampler
    N5      nmos_slvt  8   tail      ref       vss       strong tail shortens the aperture
    N6      nmos_slvt  4   xdiv      divd      tail      4 fins shorten integration, equal to vref side
    N7      nmos_slvt  4   xref      vref      tail      equal to the div side for zero offset
    N8      nmos_slvt  2   sdiv      sref      xdiv      two fins regenerate in a few ps
    N9      nmos_slvt  2   sref      sdiv      xref      two fins regenerate in a few ps
    N10     pmos_slvt  2   sdiv      sref      vdd       two fins regenerate in a few ps
    N11     pmos_slvt  2   sref      sdiv      vdd       two fins regenerate in a few ps
    N12     pmos_lvt   1   sdiv      ref       vdd       one fin resets in far under 2 ns
    N13     pmos_lvt   1   sref      ref       vdd       one fin resets in far under 2 ns
    N14     pmos_lvt   1   xdiv      ref       vdd       one fin clears drain memory each cycle
    N15     pmos_lvt   1   xref      ref       vdd       one fin clears drain memory each cycle
    N16     pmos_rvt   1   vref      vref      vdd       one rvt fin, mid-rail reference at 1 uA
    N17     nmos_rvt   1   vref      vref      vss       one rvt fin, mid-rail reference at 1 uA
    * set-reset latch
    N18     pmos_lvt   1   decision  sdiv      vdd       minimum, the SR latch only holds
    N19     pmos_lvt   1   decision  hold      vdd       minimum, the SR latch only holds
    N20     nmos_lvt   1   decision  sdiv      stackdiv  minimum, the SR latch only holds
    N21     nmos_lvt   1   stackdiv  hold      vss       minimum, the SR latch only holds
    N22     pmos_lvt   1   hold      sref      vdd       minimum, same load on sref as sdiv
    N23     pmos_lvt   1   hold      decision  vdd       minimum, the SR latch only holds
    N24     nmos_lvt   1   hold      sref      stackref  minimum, same load on sref as sdiv
    N25     nmos_lvt   1   stackref  decision  vss       minimum, the SR latch only holds
    * delay and output
    N26     nmos_rvt   20  vss       delayed   vss       20 fins with Rdelay give about 1 ns
    N27     pmos_rvt   20  vdd       delayed   vdd       20 fins with Rdelay give about 1 ns
    N28     nmos_lvt   1   delayedb  delayed   vss       minimum, input edge is slow anyway
    N29     pmos_lvt   1   delayedb  delayed   vdd       minimum, input edge is slow anyway
    N30     nmos_lvt   2   early     delayedb  vss       drives one INVx1 and wire
    N31     pmos_lvt   2   early     delayedb  vdd       drives one INVx1 and wire
    Cvref   {4f*cscale}    vref      vss                 holds vref against kickback
    Rdelay  {650k*rscale}  decision  delayed             puts the early change about 1 ns after ref
    """, first=3)


SHEETS = [bbpd, ref_buf, d2c, outbuf]
