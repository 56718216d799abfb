MAHTIX datasheet
================

MAHTIX is an integer-N bang-bang digital PLL for the serializer clock of a serial-link transmitter on ASAP7. It multiplies a 250 MHz reference by N = 13 to 19 and delivers 3.25 to 4.75 GHz at ``clkout``. Every figure below names the run that made it and says whether it comes from the schematic (transistors, pre-layout) or from the behavioural model. Nothing here comes from a layout, and no random jitter has been estimated yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.665 to 0.735 V
   * - refclk
     - input
     - 250 MHz CMOS reference
   * - rst_n
     - input
     - Asynchronous reset, active low. The registers reset at once and leave reset two reference edges after rst_n rises.
   * - clkout
     - output
     - 3.25 to 4.75 GHz CMOS clock to the serializer clock input
   * - lock
     - output
     - High while the loop is locked. Lock detection is not built yet, and lock is held low.
   * - reg_sel, reg_write, reg_addr[3:0], reg_wdata[15:0], reg_rdata[15:0]
     - register port
     - Synchronous to the reference. A write takes place at the rising edge of refclk where reg_sel and reg_write are high. reg_rdata follows reg_addr while reg_sel is high.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0
     - CTRL
     - 0 run, 2:1 gear, 3 fallback, 4 dco_en
     - run 0, gear 3, fallback 0, dco_en 1
     - run = 1 runs the PI filter, run = 0 holds band and fine at their registers. Gears 0 to 2 are the acquisition stages (KP 32, 16, 8 LSB and KI 2, 1/2, 1/8 LSB), gear 3 is tracking (KP 4 LSB, KI 1/16 LSB).
   * - 1
     - BAND
     - 4:0
     - 16
     - Capacitor bank code. A higher band gives a lower frequency.
   * - 2
     - FINE
     - 9:0
     - 512
     - Fine DAC code. A write also loads the filter's integral, so the filter starts from it.
   * - 3
     - TRIM
     - 3:0
     - 8
     - Replica swing target. A higher code gives a larger swing, by about 10 mV a step in reduced swing.
   * - 4
     - NDIV
     - 4:0
     - 16
     - Division ratio N = 2P + S, with S = NDIV[0] and P = NDIV[4:1] from 6 to 9.
   * - 8
     - STATUS
     - 0 lock, 1 cal_fail
     - 0
     - Read only.
   * - 9
     - CODE
     - 9:0
     - 512
     - Read only: the fine code that the DAC receives.

The sequencer, the swing trim, the band search and lock detection are not built yet. A write to NDIV must restart band search and a loss of lock must restart acquisition once the sequencer exists. Until then you set band and fine yourself through the register port.

RESULTS_SECTIONS
