Tusvel datasheet
================

Tusvel is a 256-bit (16 words of 16 bits) single-port 8T SRAM hard macro on IHP SG13G2 for a
battery-powered microcontroller. Every read bitline (RBL) carries a read bitline amplitude limiter (RBAL)
and a discharge accelerator (DA), so a read-0 stops at a clamp instead of ground, and the macro has a
low-energy mode at 0.855 to 0.945 V beside its fast mode at 1.08 to 1.32 V. Nothing is trimmed.

Every figure names the run that made it and its source:

- **extracted**: the drawn read column, extracted with Magic (capacitance only), in all 16 places of the
  whole macro, with the other blocks from their schematics;
- **schematic**: a block bench on schematics only;
- **model**: the read column's model (model/column.py), from block tables that its bench simulates at
  the same corner;
- **RTL** and **flow**: the timing controller in Icarus, and through the OpenROAD flow on
  sg13g2_stdcell.

Unless a line names another run, figures come from the run of .ci/run (``signoff run`` on
signoff/rdcol.toml and signoff/tusvel.toml) on a clean clone of commit 5e71f29, with an empty HOME,
which took 32.1 minutes on the 8-core machine and ended SIGNOFF PASS on both configurations.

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

Modes
-----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fast mode (MODE = 0)
     - Low-energy mode (MODE = 1)
   * - Supply
     - 1.08 to 1.32 V
     - 0.855 to 0.945 V
   * - Temperature
     - -40 to 85 C
     - -40 to 85 C
   * - Clock frequency
     - 5 to 100 MHz
     - 5 to 100 MHz
   * - Cycles per read / write
     - 1 / 1
     - 2 / 1
   * - Read wordline pulse
     - CLK's high half
     - three half-cycles, first rise to second fall

A write takes one cycle, with the write wordline high while CLK is high. A fast read evaluates while CLK
is high. A low-energy read evaluates from the first rising edge to the second falling edge, and the next
access may start on the rising edge after that. The inputs are ignored on the second rising edge of a
low-energy read. The supply moves between the two ranges only with CE low, and MODE changes only after
two cycles with CE low. The lowest clock is set by read-1 droop at fast, hot corners, where a read bitline
left floating for longer would leak through the trip point.

Timing diagrams
---------------

Fast read. ts and th are the set-up and hold of A, CE and WE, and t_access runs from CLK's rise to the
last Q crossing half the supply.

.. code-block:: text

                      launch                            next access
   CLK       ____________/~~~~~~~~~~~~~~~~~\_________________/~~~~~~~~~~~~~~~~
   A CE WE   ======X===valid===X==============================================
                   |<ts->|<th->|
   RWL       _____________/~~~~~~~~~~~~~~~~~\_________________________________
   RBL       ~~~~~~~~~~~~~~\__________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   Q         ======================X= valid===================================   (held until the next read)
                         |<-t_acc->|

Low-energy read. RWLH (BUSY) holds the row through the low half between the two rising edges, and the
second rising edge launches nothing.

.. code-block:: text

                      launch                  ignored               next access
   CLK       ____________/~~~~~~~~~~~\___________/~~~~~~~~~~~\___________/~~~~
   A CE WE   ======X===valid===X==============================================
   RWLH      _____________/~~~~~~~~~~~~~~~~~~~~~~~\___________________________
   RWL       _____________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________
   DAE QLE   ______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________
   Q         ==============================X= valid===========================   (held until the next read)
                         |<---t_access---->|

Write. The write drivers release the bitlines, and the data latch reopens, only after the dummy wordline
at the far end of the rows has fallen.

.. code-block:: text

   CLK       ____________/~~~~~~~~~~~~~~~~~\_________________/~~~~~~~~~~~~~~~~
   A D CE WE ======X===valid===X==============================================
   WWL       _____________/~~~~~~~~~~~~~~~~~\_________________________________
   WDE       ______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________   (falls after the next rise that is no write)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fast mode
     - Low-energy mode
   * - Set-up of A, D, CE, WE to the rising edge (ts)
     - 1 ns
     - 2 ns
   * - Hold after the rising edge (th)
     - 1 ns
     - 1 ns
   * - RST_N release, CE low, before the first access
     - one cycle
     - one cycle

The set-up and hold times are those that func applies: every input changes at the latest time that they
allow, and func reads back every bit (extracted, all five corners). They are not characterised by a
sweep.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - Read access, CLK to last Q
     - fast mode, ss, 1.08 V, -40 C
     - 2.99 ns
     - 5 ns
     - extracted
   * - Read access, CLK to last Q
     - low-energy mode, ss, 0.855 V, -40 C
     - 9.29 ns
     - 30 ns
     - extracted
   * - Read access, CLK to last Q
     - tt, fast mode at 1.2 V / low-energy mode at 0.855 V (``signoff sim`` of access_fast and access_le at tt on commit 11477a3)
     - 1.72 / 4.52 ns
     - 
     - extracted
   * - Energy of a 16-bit read, every Q toggling
     - low-energy mode, tt, 0.9 V, 27 C
     - 0.948 pJ
     - 1.2 pJ (stretch 0.8 pJ)
     - extracted
   * - Standby current, CE low, CLK low
     - ff, 1.32 V, 85 C, worst of all-zero and all-one contents
     - 1.01 uA (array 0.43, periphery 0.58)
     - 2 uA
     - extracted
   * - Hold noise margin, worst of 100 samples a corner
     - 0.855 V, five corners
     - 281 mV
     - 120 mV
     - schematic
   * - Write margin, worst of 100 samples a corner
     - 0.855 V, five corners
     - 187 mV
     - 100 mV
     - schematic
   * - Sense margin, trip point above the clamp
     - both modes, five corners, nominal devices
     - 180 mV (ss_cold) to 408 mV (ff_hot); 176 mV in signoff/rdcol.toml
     - 0
     - extracted
   * - Sense margin, worst of 30 samples
     - ss, -40 C, both modes
     - 156 mV
     - 0
     - extracted
   * - Read-1 margin at 5 MHz, other cells at the discharging value
     - ff, 1.32 and 0.945 V, 85 C
     - 430 mV
     - 0
     - extracted
   * - Mean RBL swing of a read-0, 30 samples
     - low-energy mode, tt, 0.9 V
     - 77.6% of VDD
     - 55% (stretch)
     - extracted
   * - Read-0 energy saved by the limiter, one column
     - low-energy mode, tt, 0.9 V, 100 MHz
     - 13.4%
     - 10% (own target)
     - extracted
   * - RWL-to-SO delay added by the limiter, one column
     - low-energy mode, ss, -40 C, 0.855 V
     - 69.8%
     - 100% (own target)
     - extracted
   * - RWL-to-SO delay, model against column
     - ss, -40 C, 0.855 V
     - 2.81%
     - 15%
     - model and extracted
   * - Column failure probability, worst of both modes at 5 and 100 MHz
     - ss, -40 C, three mismatch samples
     - 6.9e-12 at most
     - 1e-9 (own target)
     - model

The energy of a read splits by supply pin as below (energy bench, extracted, same run). The budget
counts the line drivers inside its parts, so the budget column groups them that way.

.. list-table::
   :header-rows: 1

   * - Supply pin
     - Blocks
     - Energy
     - Budget
   * - vdd_array
     - 16 columns: RBL swings, precharge, RBAL, early detectors, DA, sense stages
     - 0.507 pJ
     - 0.36 pJ
   * - vdd_row
     - input latches, predecode, one RWL, GCLK and WCLK gates
     - 0.191 pJ
     - 0.18 pJ
   * - vdd_out
     - 16 output latches with QLF, 16 Q drivers into their loads
     - 0.062 pJ
     - 0.29 pJ
   * - vdd_line
     - clock and control line drivers (RWLH, DAE, QLE, PCHE, WDE), coltime and its PG and DAL lines
     - 0.188 pJ
     - in the parts above
   * - vdd_write
     - 16 write drivers
     - 0.000 pJ
     - 0

.. image:: energy.png

The low-energy read-0 of one extracted column at 0.9 V, typical (swing bench through ``make plots``,
nominal devices):

.. image:: read0_le.png

Read column model
-----------------

model/column.py writes the read column as four charged nodes: RBL, VFT, SO and the early detector's
output. Their currents come from DC tables of the schematic bitcell and rdpath (the read port with VFT
forced, the limiter, the accelerator, the keeper, the sense stage and the detector), and their
capacitances from the extracted column, each by the charge drawn over two ramps of different length.
The read from RWL to SO falls into two stages: RBL down to the sense stage's trip point, and SO up to
half the supply.

At ss, -40 C, 0.855 V the model bench (``model``, nominal devices) gives:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model
     - Extracted column
   * - RWL to RBL at the trip point (stage 1)
     - 1.66 ns
     - 1.72 ns
   * - RWL to SO at half the supply
     - 3.98 ns
     - 4.10 ns
   * - Read-0 energy of one column, 15 ns pulse
     - 20.5 fJ, crowbar not counted
     - 25.5 fJ

The model's parameters in that run: the read port carries 9.27 uA at 665 mV on RBL with VFT low, an
unselected cell leaks 0.013 pA, the sense stage trips at 476 mV and the early detector at 454 mV, and
RBL, VFT, SO and the detector output carry 31.3, 16.7, 5.17 and 1.69 fF. The error of 2.81% is the
row model_agreement (limit 15%).

The failure probability of one column comes from ``model_fail``, which holds 48 read ports, limiters
and sense stages in each run under the kit's mismatch. It fits normal distributions to the read port's
strength (log of its current), an unselected cell's leakage (log), the sense stage's trip point less the
clamp, and the higher of the two trip points. A read-0 fails when the slowest of 16 cells has not brought
SO to half the supply by the end of the RWL pulse, and a read-1 when the leakage of the 15 other cells
(a Fenton-Wilkinson sum) takes RBL below the higher trip point within the pulse. The figures are
extrapolated from those fits. The model's grid ends at 8 sigma, so 1e-14 (16 cells beyond 8 sigma) is
its floor, and a value there means "below 1e-14".

.. list-table::
   :header-rows: 1

   * - Mode, clock
     - RWL pulse
     - ss, -40 C
     - tt, 27 C
   * - fast, 100 MHz
     - 5 ns
     - under 1e-14
     - under 1e-14
   * - fast, 5 MHz
     - 100 ns
     - under 1e-14
     - under 1e-14
   * - low energy, 100 MHz
     - 15 ns
     - 1.3e-14 to 6.9e-12
     - under 1e-14
   * - low energy, 5 MHz
     - 300 ns
     - under 1e-14
     - under 1e-14
   * - fast, shortest pulse under 1e-9
     - 
     - 1.6 ns
     - 1 ns or less
   * - low energy, shortest pulse under 1e-9
     - 
     - 10 to 12.6 ns
     - 2.0 to 2.2 ns

The ss, -40 C column comes from the three samples of the row model_failure in the CI run (fast mode at
1.08 V, low-energy mode at 0.855 V). The tt column and the curves come from ``make model`` on commit
e961b07, two samples a corner (the model's code was the same), and the shortest pulses from the curves'
grid, 12% a step. At ss, -40 C the spreads fitted to the 48 copies of each CI sample are 0.054 to 0.119
(log) for the read port's strength and 9.3 to 12.1 mV for the trip point less the clamp. No read-1 fails at these corners within 1 us, because the
unselected cells leak only femtoamperes at -40 C and 27 C; the read-1 is held by the lowest clock and the
read1_hold row at ff_hot.

.. image:: failure.png

Read column
-----------

One read column (16 cells and rdpath) is drawn by layout/rdcol.py from the kit's PCells, with rdpath
under the bitcell's 6.40 um width. It is 7.28 um wide and 52.58 um tall (382.8 um2) and passes DRC,
LVS (138 devices, 39 ports) and extraction in signoff/rdcol.toml, in a run on the redrawn column after
the CI run. Its supply straps run on Metal4 over the middle of the cell, clear of every bitline.
Extraction puts 11.31 fF of wiring on RBL, 9.88 fF on VFT, 6.79 fF on WBL and 8.92 fF on WBLB. The
whole array of 16 columns takes about 6,120 um2 without the periphery. The limiter and the sense NMOS
differ in size, so the matching of the clamp against the trip point rests on the mismatch runs, not on
placement.

.. image:: rdcol_layout.png

Timing controller
-----------------

rtl/tusvel_ctrl.sv sets the levels that qualify the edges made in the analog blocks: RWLE, WWLE and
PCHE (high after reset), RWLH (BUSY of a low-energy read), DAE and QLE (rise after a read's launching
rise and fall after the edge that ends it), and WDE. It is co-simulated with the transistors through
d_cosim in every whole-macro bench.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Limit
     - Source
   * - ctrl_bench: mismatches against a cycle model of the timing table, both modes
     - 0 in 510 accesses (287 fast, 223 low energy)
     - 0, at least 64 accesses
     - RTL
   * - ctrl_reset: outputs unknown after reset
     - 0
     - 0
     - RTL
   * - Routing violations
     - 0
     - 0
     - flow
   * - Clock period timed
     - 5 ns
     - 10 ns
     - flow
   * - Setup / hold slack, slow library (1.08 V, 125 C), 5% derate
     - 0.379 / 0.461 ns
     - 0
     - flow
   * - Setup / hold slack, fast library (1.32 V, -40 C), 5% derate
     - 0.753 / 0.192 ns
     - 0
     - flow

ctrl_bench runs 871 cycles from a fixed seed at clock periods of 10, 25, 200, 40 and 10 ns, with reads,
writes, idle cycles, back-to-back accesses, twelve mode changes after two cycles with CE low, and one
reset during the run. The flow (flow/run.sh) times the routed controller one corner at a time with the
flow's parasitics. It has 36 cells with 551.6 um2 of cell area (6 flip-flops) on a 95 by 95 um die. The
kit's slow library stops at 1.08 V, so the timing at 0.855 V is derived: its gates are about 1.7 times
slower there, and the 5 ns that the flow meets becomes about 8.5 ns, within the 10 ns cycle of 100 MHz.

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
   * - .ci/run on commit 5e71f29, all five corners
     - extracted
     - 0
     - 1024
     - 0
     - 0 ns

``make walk`` runs walking one and walking zero over every word in both modes at tt. On commit 11477a3,
with the extracted column, it gave 0 bit errors in 1024 bits, 0 order errors and 0 ns of wordline
overlap (the walk log in doc/).

Open items
----------

Two stretch rows are printed as missed and gate nothing. The design notes record the attempts on both.

- Energy of a read: 0.948 pJ against the stretch 0.8 pJ. The array's share grew by 0.05 pJ with the
  wider sense stage that the failure probability needed.
- Mean RBL swing: 77.6% against the stretch 55%. A clamp high enough for 55% lies above what a plain
  skewed inverter trips at in slow, cold silicon, so it needs a sense reference that tracks the
  limiter's threshold.

The crossing of wire corners against transistor corners is not covered for the drawn column, because its
extraction does not follow the wire corner (Crossing runs, Listed cases).
