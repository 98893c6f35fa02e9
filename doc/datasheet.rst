Tusvel datasheet
================

Tusvel is a 256-bit (16 words of 16 bits) single-port 8T SRAM hard macro on IHP SG13G2 with a read
bitline amplitude limiter (RBAL) and discharge accelerator (DA) on every read bitline. This edition
covers the schematic. No figure below comes from a drawn layout or from the model, because neither
exists yet. Each figure names the bench and run that printed it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - one supply for the array, the periphery and the controller
   * - CLK
     - input
     - clock; a read launches on the rising edge
   * - RST_N
     - input
     - asynchronous controller reset, active low; released with CE low at least one cycle before the
       first access
   * - MODE
     - input
     - 0 fast, 1 low energy; changed only after two cycles with CE low
   * - CE
     - input
     - access enable, sampled at the rising edge
   * - WE
     - input
     - 1 write, 0 read, sampled with CE
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data, valid t_access after the launching edge and held until the next read

Operation
---------

A write takes one cycle, with the write wordline high while CLK is high. A fast read also takes one
cycle and evaluates while CLK is high. A low-energy read takes two cycles. It evaluates from the first
rising edge to the second falling edge, and the next access may start on the rising edge after that.
The inputs are ignored on the second rising edge of a low-energy read. The supply may move between the
fast range (1.08 to 1.32 V) and the low-energy range (0.855 to 0.945 V) only with CE low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fast mode
     - Low-energy mode
   * - Supply
     - 1.08 to 1.32 V
     - 0.855 to 0.945 V
   * - Clock frequency
     - 5 to 100 MHz
     - 5 to 100 MHz
   * - Cycles per read / write
     - 1 / 1
     - 2 / 1
   * - Set-up of A, D, CE, WE to the rising edge
     - 1 ns
     - 2 ns
   * - Hold after the rising edge
     - 1 ns
     - 1 ns

The lowest clock is set by read-1 droop at fast, hot corners (design review DR4). The set-up and hold
times are the values that func applies. They are not yet characterised by a sweep.

Characteristics
---------------

DATASHEET_TABLE
