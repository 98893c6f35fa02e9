# Tusvel

Tusvel is a 256-bit (16 words of 16 bits) single-port SRAM hard macro on IHP SG13G2 for a battery-powered
microcontroller. Every bit is an 8T cell with a decoupled single-ended read port, and every read bitline
(RBL) carries a one-NMOS read bitline amplitude limiter (RBAL) and a two-NMOS discharge accelerator (DA),
so a read-0 stops swinging at the clamp near RBAL's threshold instead of at ground. Its main figure is the
energy of a 16-bit read in low-energy mode. Fast mode runs from 1.08 to 1.32 V and low-energy mode from
0.855 to 0.945 V, both from -40 to 85 C, with no trim. The circuit is written in SPICE with sg13_lv MOS
only, and a SystemVerilog timing controller is co-simulated with it in ngspice.

The read column (16 cells and their read path) is drawn by one KLayout script, extracted with Magic and
simulated in all 16 places of every whole-macro bench. The other blocks are simulated from their
schematics. Each figure below says which it comes from.

## Block diagram

```
  CLK RST_N MODE CE WE        A[3:0] CE WE CLK                D[15:0]
          |                          |                              |
   +--------------+ RWLE RWLH  +-------------------+  WWLD   +-------------+
   | tusvel_ctrl  |----------->| rowdec            |-------->| wrdrv x16   |
   | RTL, d_cosim |   WWLE     | input latches,    |  WCLK   | data latch, |
   | kit buffers  |            | predecode, drivers|-------->| WBL drive   |
   +--------------+            | clock gates       |         +-------------+
     | PCHE DAE QLE WDE        +-------------------+               |
     v  (linebuf x6)             RWL[15:0] WWL[15:0] GCLK     WBL  WBLB
   +-------------+  PG DAL
   | coltime     |-------------------------------------------------------+
   | one driver  |<-- QLF15                                              v
   +-------------+
   +----------------------------------------------------------------------+
   | 16 x rdcol (drawn): 16 bitcells on RBL, VFT, WBL, WBLB, one rdpath   |
   | rdpath: precharge PMOS, RBAL (gate RBL, drain VFT), early detector,  |
   |         DA (detector and DAL), skewed sense inverter, weak keeper    |
   +----------------------------------------------------------------------+
     | SO[15:0]                            ^ QLF[15:0]
     v                                     |
   +---------------------------------------+
   | outlat x16, closed by the CLK edge    |----> Q[15:0]
   +---------------------------------------+
```

## Results

The figures below were printed by `signoff run` in a run of .ci/run on a clean clone of commit 743e40c
with an empty HOME, which took 29.5 minutes on the 8-core machine and ended SIGNOFF PASS for
signoff/rdcol.toml and SIGNOFF OPEN for signoff/tusvel.toml, with only the rows of signoff/pending open.
The later commits change documents, the bench generators and benches/func.py, whose benches and
decks come out byte-identical; pytest was run on them, CI was not run again. Corners are
tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_cold and fs_hot, with the
low-energy supply at 0.9, 0.855 and 0.945 V. "Extracted" means the drawn column in all 16 places with
the other blocks from their schematics; "schematic" means a block bench on schematics only.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| function_tt: bit errors, both patterns, both modes | 0 | 0 of 1024 | tt | extracted |
| function: bit errors | 0 at every corner | 0 at all five corners | every corner | extracted |
| function_bits: bits compared | at least 1024 | 1024 at all five corners | every corner | extracted |
| access_fast: CLK to last Q, fast mode | at most 5 ns | 3.07 ns | ss_cold | extracted |
| access_le: CLK to last Q, low-energy mode | at most 30 ns | 9.89 ns | ss_cold, 0.855 V | extracted |
| read_energy: 16-bit low-energy read | at most 1.2 pJ | 0.894 pJ | tt, 0.9 V | extracted |
| read_energy_stretch | at most 0.8 pJ | 0.894 pJ, missed (stretch) | tt, 0.9 V | extracted |
| standby_leakage | at most 2 uA | 1.007 uA (array 0.424, periphery 0.583) | ff_hot | extracted |
| hold_margin, worst of 100 mismatch samples | at least 120 mV | 281.2 mV | worst at ff_hot, 0.855 V | schematic (bitcell) |
| write_margin, worst of 100 mismatch samples | at least 100 mV | 186.7 mV | worst at ss_cold, 0.855 V | schematic (bitcell) |
| sense_margin: trip point above the clamp, both modes | at least 0 | 178.7 mV (180.4 mV in signoff/rdcol.toml) | worst at ss_cold | extracted |
| rbl_swing_stretch, mean of 30 samples | at most 55% | 78.2%, missed (stretch) | tt, 0.9 V | extracted |
| read1_hold (own row): RBL above the trip in a 5 MHz read-1 | at least 0 | 467.4 mV | ff_hot | extracted |
| sense_margin_mc (own row), worst of 30 samples | at least 0 | 158.3 mV | ss_cold | extracted |
| edge_order (own row): end-of-evaluation and write-release order | 0 | 0 at all five corners | every corner | extracted |
| wordline_overlap (own row) | 0 ns | 0 ns at all five corners | every corner | extracted |
| technique_saving (own row): read-0 energy below the bypassed column | at least 10% | 12.6% | tt, 0.9 V | extracted |
| technique_overhead (own row): RWL-to-SO delay beyond the bypassed column | at most 100% | 86.7% | ss_cold, 0.855 V | extracted |

signoff/rdcol.toml passed drc, lvs (138 devices, 39 ports), pex and its two planted faults, with
sense_margin from 180.4 mV (ss_cold) to 374.7 mV (ff_hot). The sense margin of the 30-sample run keeps
the plan's 60 mV target with 98 mV to spare. The technique rows compare one column with itself with VFT
tied to VSS and the DA off, a wiring of the bench. Its saving at the seven crossing corners lies
between 3.4% and 19.6% (doc/crossings.rst).

func runs its fast-mode and low-energy halves as two ngspice processes side by side. At tt alone
they took 15.7 minutes of wall time and 28.8 CPU minutes (`signoff sim signoff/tusvel.toml func
--corner tt`), and in the CI run above all five corners finished within 28 minutes. Before the split the
one run took 47 CPU minutes on the schematic. `make walk` gives 0 errors in 1024 bits at tt in both
modes (doc/walk.log). The design notes record the time step that stopped func at fs_hot and walk at tt
in the first low-energy writes, and what was run to find it again.

The rows on the model, the controller's bench, reset test and flow are not built yet, and stand with
their two planted faults in signoff/pending. The two stretch rows are printed and gate nothing.

## Blocks

| File | Block | Ports |
|---|---|---|
| cells/bitcell.sp | 8T cell from two half cells (inverter and write access) and the read port, whose buffer is on QB | wbl wblb rbl wwl rwl vft vdd vss |
| cells/rdpath.sp | precharge PMOS, RBAL, early detector, DA, skewed sense inverter, keeper | rbl vft pg dal so vdd vss |
| cells/rdcol.sp | 16 bitcells and one rdpath; drawn by layout/rdcol.py | wbl wblb wwl0..15 rwl0..15 pg dal so vdd vss |
| cells/coltime.sp | one precharge-gate and DA-enable driver for the 16 columns, released by the far column's QLF | clk pche dae qlf pg dal vdd vss |
| cells/wrdrv.sp | data latch and bitline drivers, released after WWLD falls | d clk wde wwld wbl wblb vdd vss |
| cells/rowdec.sp | A, CE and WE latches, 2+2 predecode, 16 RWL and 16 WWL drivers, WWLD, clock gates | a0..a3 ce we clk rwle rwlh wwle rwl0..15 wwl0..15 wwld gclk wclk vdd vss |
| cells/outlat.sp | local latch enable QLF, output latch, Q driver | so clk qle rwlh qlf q vdd vss |
| cells/linebuf.sp | two-stage driver of a control line across the 16 columns | a y vdd vss |
| cells/tusvel.sp | analog top: the blocks above, row and line wires | macro pins, controller outputs, five supplies |
| rtl/tusvel_ctrl.sv | timing controller | clk rst_n mode ce we rwle rwlh wwle pche dae qle wde |

Ports added to the plan's:
- rowdec drives GCLK (CLK gated by the latched CE, the clock of rdpath and outlat) and WCLK (CLK gated by
  the latched CE and WE, the clock of wrdrv). The gate sits beside the latches that it uses.
- The analog top has five supply pins (array, rows, write drivers, output latches, lines), all tied to
  VDD in use, so that the energy and standby benches can split the macro's current by block.
- linebuf is a leaf block of its own, so that every long control line is driven inside the macro.
- coltime drives the precharge gate line PG and the accelerator enable line DAL of all 16 columns, which
  replace each column's CLK, PCHE, DAE and QLF inputs. It is released by QLF of the far column (QLF15),
  so every output latch has closed before the precharge turns on.

cells/tusvel.sp and cells/rowdec.sp are typed out by scripts/gen_tusvel.py and scripts/gen_rowdec.py.
The other cells are hand-written.

## Drawn column

layout/rdcol.py draws one read column from the kit's SG13_dev PCells and writes build/gds/rdcol.gds
(`make layout`; no GDS is committed). One bitcell is drawn as a cell of its own and placed 16 times,
mirrored in pairs so that neighbours share their rails and taps, with rdpath below the array. RBL, VFT,
WBL and WBLB run up the column on Metal2, the wordlines cross it on Metal3, and every cell pair has a
substrate and an n-well tie. The limiter and the sense NMOS sit side by side in the same orientation.
The column is 10.01 um by 50.93 um (509.8 um2).

![The drawn read column](doc/rdcol_layout.png)

signoff/rdcol.toml judges the column alone: DRC, LVS against cells/rdcol.sp, extraction with Magic
(capacitance only), and the sense margin of the extracted column at the five corners. Extraction puts
11.8 fF on RBL, 10.1 fF on VFT, 7.7 fF on WBL and 9.9 fF on WBLB. scripts/rules.py (`make rules`)
measures two rules of the kit on the GDS that we check ourselves: N+ active outside NWell within 20 um of
a substrate tie (LU.b), and the space beside wide lines on Metal1 to Metal5 and TopMetal2.

## Timing

A read launches on the rising CLK edge. A, CE and WE pass the latches in rowdec while CLK is low and RWLH
is low: CLK's rise closes them, and they reopen only once a four-inverter delayed copy of CLK has fallen
too, after the row has fallen. Every edge that starts or ends an evaluation is made inside the analog blocks from the buffered
CLK. The controller only sets levels that qualify those edges.

| Signal | Fast mode | Low-energy mode |
|---|---|---|
| RWLE, WWLE, PCHE | high after reset | high after reset |
| RWLH (BUSY) | low | rises after the launching rise, falls after the second rise |
| DAE, QLE | rise after the launching rise, fall after the next fall | rise after the launching rise, fall after the second fall |
| WDE | rises after a write's rise, falls after the next rise that is no write | same |

A fast read evaluates while CLK is high. A low-energy read evaluates from the first rise to the second
fall, with RWLH holding the row through the low half between, so CLK's second fall ends it. At the end of
every evaluation the output latch closes (QLF falls), then RWL falls, then the precharge turns on. In a
write, WWL falls, then WWLD, and only then do the write drivers release and the data latch reopen.

| Parameter | Value |
|---|---|
| Clock | 5 to 100 MHz |
| Set-up of A, D, CE, WE to the launching rise | 1 ns fast, 2 ns low energy |
| Hold after the rise | 1 ns |
| RST_N | released with CE low, at least one cycle before the first access |
| MODE | changed only after two cycles with CE low; the supply moves only with CE low |
| Q | valid t_access after the rise, held until the next read |

## Use

On a fresh machine with the tools below, two commands do all the set-up:

```
make func    # builds the controller and runs the func bench at typical; it prints errors and bits_read
make test    # draws the column, runs the unit tests and make rules, then signoff run on every
             # configuration in signoff/, then prints signoff/pending
```

`make walk` runs walking-one and walking-zero over every word in both modes at typical and records the
result in doc/walk.log. `make generate` types out the generated netlists and benches again.
`make crossings` runs each block's shortest bench once at the corners between the locked ones, outside
CI and two runs at a time, and lists the figures of every run.

The project needs ngspice 45 with the XSPICE d_cosim model and its Icarus library (ivlng), Icarus
Verilog, KLayout with its Python module, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in signoff/pending, which CI prints.

## Planted faults

Each fault is a patch in tests/faults. The faults check of signoff/rdcol.toml applies it to a copy of the
project, runs `make layout` there, and expects the named check to fail where the clean column passes.

| Patch | Slip | Caught by | Result |
|---|---|---|---|
| rbl_via.patch | Via1 between the precharge and keeper drains and the RBL strap left out | lvs | the two drains form a net of their own (93 nets in the layout, 92 in the schematic) |
| limiter_tenfold.patch | xrbal at 18.0u by 5.00u in place of 1.80u by 0.50u, in the schematic and the layout | spec:sense_margin | -360.9 mV (sf_cold) to -404.8 mV (fs_hot), negative at every corner |

Both results come from `signoff run signoff/rdcol.toml --only lvs,faults` on the extracted column. Under
limiter_tenfold the column still passes drc, lvs and pex
(`signoff run signoff/rdcol.toml --only drc,lvs,pex` on a patched copy). The clean column gives 180.4 mV
(ss_cold) to 374.7 mV (ff_hot) in `signoff sim signoff/rdcol.toml sense`, also extracted.
