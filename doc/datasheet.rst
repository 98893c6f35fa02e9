Tusvel datasheet
================

Tusvel is a 256-bit (16 words of 16 bits) single-port 8T SRAM hard macro on IHP SG13G2 with a read
bitline amplitude limiter (RBAL) and discharge accelerator (DA) on every read bitline. The read column
is drawn and extracted, and every whole-macro figure below simulates the extracted column in all 16
places with the other blocks from their schematics. The model of the read column is not built yet.
Each figure names the bench and run that printed it, and whether the column was extracted.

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

All figures come from the run of .ci/run (``signoff run``) on a clean clone of commit 743e40c, except
where a line names another run. The margins of the bitcell come from its schematic. Every other figure
simulates the extracted read column, in all 16 places for the whole macro, with the other blocks from
their schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Read access, CLK to last Q
     - fast mode, ss, 1.08 V, -40 C
     - 3.07 ns
     - 5 ns
   * - Read access, CLK to last Q
     - low-energy mode, ss, 0.855 V, -40 C
     - 9.89 ns
     - 30 ns
   * - Read access, CLK to last Q
     - fast mode, tt, 1.2 V (signoff sim access_fast at tt)
     - 1.76 ns
     -
   * - Energy of a 16-bit read, every Q toggling
     - low-energy mode, tt, 0.9 V, 27 C
     - 0.894 pJ
     - 1.2 pJ (stretch 0.8 pJ)
   * - Standby current, CE low, CLK low
     - ff, 1.32 V, 85 C, worst of all-zero and all-one contents
     - 1.01 uA
     - 2 uA
   * - Hold noise margin, worst of 100 samples a corner
     - 0.855 V, five corners
     - 281 mV
     - 120 mV
   * - Write margin, worst of 100 samples a corner
     - 0.855 V, five corners
     - 187 mV
     - 100 mV
   * - Sense margin, trip point above the clamp
     - both modes, five corners, nominal devices
     - 179 mV
     - 0
   * - Sense margin, worst of 30 samples
     - ss, -40 C, both modes
     - 158 mV
     - 0
   * - Read-1 margin at 5 MHz, other cells at the discharging value
     - ff, 1.32 and 0.945 V, 85 C
     - 467 mV
     - 0
   * - Mean RBL swing of a read-0, 30 samples
     - low-energy mode, tt, 0.9 V
     - 78.2% of VDD
     - 55% (stretch)

The energy of a read splits by supply pin as below (energy bench, same run). The plan's budget counts
the line drivers inside its parts, so the budget column groups them that way.

.. list-table::
   :header-rows: 1

   * - Supply pin
     - Blocks
     - Energy
     - Budget
   * - vdd_array
     - 16 columns: RBL swings, precharge, RBAL, early detectors, DA, sense stages
     - 0.458 pJ
     - 0.36 pJ
   * - vdd_row
     - input latches, predecode, one RWL, GCLK and WCLK gates
     - 0.191 pJ
     - 0.18 pJ
   * - vdd_out
     - 16 output latches with QLF, 16 Q drivers into their loads
     - 0.059 pJ
     - 0.29 pJ
   * - vdd_line
     - clock and control line drivers (RWLH, DAE, QLE, PCHE, WDE), coltime and its PG and DAL lines
     - 0.186 pJ
     - in the parts above
   * - vdd_write
     - 16 write drivers
     - 0.000 pJ
     - 0

.. image:: energy.png

The low-energy read-0 of one extracted column at 0.9 V, typical (swing bench, ``make plots``):

.. image:: read0_le.png

Read column
-----------

One read column (16 cells and rdpath) is drawn by layout/rdcol.py from the kit's PCells. It is
10.01 um wide and 50.93 um tall (509.8 um2) and passes DRC, LVS and extraction in signoff/rdcol.toml.
Extraction puts 11.8 fF on RBL and 10.1 fF on VFT. Against the same column with VFT tied to VSS and the
DA off, the limiter saves 12.6% of the read-0 energy at tt, 0.9 V and adds 86.7% to the RWL-to-SO delay
at ss, -40 C, 0.855 V (technique bench, same run).

.. image:: rdcol_layout.png

Function
--------

func writes the checkerboard and its inverse to all 16 words and reads them back, in fast mode at the
corner's fast supply and then in low-energy mode at its low-energy supply, with inputs changing at the
set-up time and the address moving 1 ns after each low-energy launch. Its two modes run as two ngspice
processes, each from reset, and the low-energy half changes mode and supply with CE low before its
first write.

.. list-table::
   :header-rows: 1

   * - Run
     - Column
     - Bit errors
     - Bits
     - Order errors
     - Wordline overlap
   * - .ci/run on commit 743e40c, all five corners
     - extracted
     - 0
     - 1024
     - 0
     - 0 ns
   * - signoff sim func, tt and fs_hot
     - extracted
     - 0
     - 1024
     - 0
     - 0 ns

``make walk`` runs walking one and walking zero over every word in both modes at tt. On the extracted
column it gave 0 bit errors in 1024 bits, 0 order errors and 0 ns of wordline overlap (doc/walk.log).
