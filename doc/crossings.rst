Crossing runs
=============

The locked corners pair each process with one temperature and one supply. Slow runs cold at the lowest
supplies, fast runs hot at the highest, sf runs cold and fs hot. The specification's ranges also allow
the pairings in between, and one of them can set a worse case than any locked corner, for example
leakage against a weak gate at fast, hot and low supply. We run each block's shortest bench once at
seven such crossings. These runs are outside CI and gate nothing. A block that stops working there, or
misses the figure that its bench feeds, is mended and the case kept, or the case is listed below.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Fast supply
     - Low-energy supply
     - Temperature
     - Wires
   * - ss_hot
     - ss
     - 1.08 V
     - 0.855 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - 0.945 V
     - -40 C
     - bcs
   * - sf_hot
     - sf
     - 1.08 V
     - 0.855 V
     - 85 C
     - typical
   * - fs_cold
     - fs
     - 1.08 V
     - 0.855 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 0.855 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 0.945 V
     - 85 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0.855 V
     - -40 C
     - bcs

The first four keep the wire corner that the locked corners give their process. The last two put the
heaviest wires against the most leakage and the lightest wires against the slowest gates.

Benches
-------

Each block is judged by the figure that its bench feeds. Where two values are given, the first is at the
fast supply and the second at the low-energy supply.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Required
   * - hnm
     - bitcell
     - hold noise margin at 0.855 V at least 150 mV (limit 120 mV)
   * - wm
     - bitcell
     - write margin at 0.855 V at least 150 mV (limit 100 mV)
   * - sense
     - rdpath in rdcol
     - margin of the trip point over the clamp above 0, read-1 margin above 0
   * - technique
     - rdcol
     - read-0 energy saving against the bypassed column above 0
   * - tb_rowdec
     - rowdec
     - no decode error, never more than one wordline high
   * - tb_wrdrv
     - wrdrv
     - no write error
   * - tb_outlat
     - outlat
     - no hold error
   * - tb_coltime
     - coltime
     - no PG or DAL error

The sense bench places the read column, and the technique bench places it twice. In the bypassed copy VFT
is tied to VSS by its flattened name (``xbyp.vft``), because VFT is not a port of rdcol. The technique
bench prints the charge through that tie (``tie_fc``, 30 to 36 fC in these runs), which shows that the
bypassed read runs through it.

Runs
----

The figures below come from ``make crossings CROSSING_JOBS=3`` on commit e961b07, with the sense stage
at its present width. It runs
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`` for every pair, two at a
time, and lists the figures from each run's log. A run that leaves no figure counts as failed. The hnm
and wm benches run at 0.855 V at every crossing. Every run is nominal, with no mismatch samples. The
sense and technique benches simulate the read column extracted from its drawn layout (capacitance only),
and every other bench simulates the schematic. The 56 runs took about 9 minutes of wall time. Against
the run on commit ebd1493, before the sense stage was widened, only the sense and technique figures
changed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Action
   * - hnm
     - ss_hot
     - 369 mV
     - none
   * - hnm
     - ff_cold
     - 368 mV
     - none
   * - hnm
     - sf_hot
     - 355 mV
     - none
   * - hnm
     - fs_cold
     - 372 mV
     - none
   * - hnm
     - ff_hot_low
     - 322 mV
     - none
   * - hnm
     - ff_wcs
     - 322 mV
     - none
   * - hnm
     - ss_bcs
     - 395 mV
     - none
   * - wm
     - ss_hot
     - 301 mV
     - none
   * - wm
     - ff_cold
     - 302 mV
     - none
   * - wm
     - sf_hot
     - 303 mV
     - none
   * - wm
     - fs_cold
     - 301 mV
     - none
   * - wm
     - ff_hot_low
     - 383 mV
     - none
   * - wm
     - ff_wcs
     - 383 mV
     - none
   * - wm
     - ss_bcs
     - 225 mV
     - none
   * - sense
     - ss_hot
     - margin 286 mV, read-1 margin 369 mV
     - none
   * - sense
     - ff_cold
     - margin 305 mV, read-1 margin 429 mV
     - none
   * - sense
     - sf_hot
     - margin 326 mV, read-1 margin 352 mV
     - none
   * - sense
     - fs_cold
     - margin 208 mV, read-1 margin 413 mV
     - none
   * - sense
     - ff_hot_low
     - margin 362 mV, read-1 margin 386 mV
     - none
   * - sense
     - ff_wcs
     - margin 408 mV, read-1 margin 430 mV
     - listed: repeats ff_hot
   * - sense
     - ss_bcs
     - margin 180 mV, read-1 margin 376 mV
     - listed: repeats ss_cold
   * - technique
     - ss_hot
     - saving 14.5 %, overhead 27.7 %
     - none
   * - technique
     - ff_cold
     - saving 12.8 %, overhead 20.6 %
     - none
   * - technique
     - sf_hot
     - saving 11.9 %, overhead 22.4 %
     - none
   * - technique
     - fs_cold
     - saving 16.9 %, overhead 36.4 %
     - none
   * - technique
     - ff_hot_low
     - saving 5.0 %, overhead 22.7 %
     - none
   * - technique
     - ff_wcs
     - saving 3.7 %, overhead 22.7 %
     - listed: repeats ff_hot
   * - technique
     - ss_bcs
     - saving 21.5 %, overhead 69.8 %
     - listed: repeats ss_cold
   * - tb_rowdec
     - ss_hot
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.141 / 0.295 ns
     - none
   * - tb_rowdec
     - ff_cold
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.050 / 0.100 ns
     - none
   * - tb_rowdec
     - sf_hot
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.110 / 0.205 ns
     - none
   * - tb_rowdec
     - fs_cold
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.092 / 0.200 ns
     - none
   * - tb_rowdec
     - ff_hot_low
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.076 / 0.122 ns
     - none
   * - tb_rowdec
     - ff_wcs
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.060 / 0.101 ns
     - none
   * - tb_rowdec
     - ss_bcs
     - decode errors 0 / 0, most lines high 1 / 1, WWL to WWLD 0.135 / 0.357 ns
     - none
   * - tb_wrdrv
     - ss_hot
     - write errors 0 / 0, WWL fall to bitline release 0.663 / 1.040 ns
     - none
   * - tb_wrdrv
     - ff_cold
     - write errors 0 / 0, WWL fall to bitline release 0.434 / 0.571 ns
     - none
   * - tb_wrdrv
     - sf_hot
     - write errors 0 / 0, WWL fall to bitline release 0.547 / 0.733 ns
     - none
   * - tb_wrdrv
     - fs_cold
     - write errors 0 / 0, WWL fall to bitline release 0.590 / 0.931 ns
     - none
   * - tb_wrdrv
     - ff_hot_low
     - write errors 0 / 0, WWL fall to bitline release 0.502 / 0.624 ns
     - none
   * - tb_wrdrv
     - ff_wcs
     - write errors 0 / 0, WWL fall to bitline release 0.452 / 0.570 ns
     - none
   * - tb_wrdrv
     - ss_bcs
     - write errors 0 / 0, WWL fall to bitline release 0.645 / 1.165 ns
     - none
   * - tb_outlat
     - ss_hot
     - hold errors 0 / 0, SO to Q 0.228 / 0.463 ns
     - none
   * - tb_outlat
     - ff_cold
     - hold errors 0 / 0, SO to Q 0.081 / 0.172 ns
     - none
   * - tb_outlat
     - sf_hot
     - hold errors 0 / 0, SO to Q 0.179 / 0.332 ns
     - none
   * - tb_outlat
     - fs_cold
     - hold errors 0 / 0, SO to Q 0.158 / 0.338 ns
     - none
   * - tb_outlat
     - ff_hot_low
     - hold errors 0 / 0, SO to Q 0.125 / 0.208 ns
     - none
   * - tb_outlat
     - ff_wcs
     - hold errors 0 / 0, SO to Q 0.098 / 0.179 ns
     - none
   * - tb_outlat
     - ss_bcs
     - hold errors 0 / 0, SO to Q 0.209 / 0.524 ns
     - none
   * - tb_coltime
     - ss_hot
     - PG errors 0 / 0, DAL errors 0 / 0, CLK to PG 0.203 / 0.400 ns, QLF to PG 0.487 / 0.956 ns
     - none
   * - tb_coltime
     - ff_cold
     - PG errors 0 / 0, DAL errors 0 / 0, CLK to PG 0.087 / 0.183 ns, QLF to PG 0.198 / 0.377 ns
     - none
   * - tb_coltime
     - sf_hot
     - PG errors 0 / 0, DAL errors 0 / 0, CLK to PG 0.166 / 0.306 ns, QLF to PG 0.371 / 0.642 ns
     - none
   * - tb_coltime
     - fs_cold
     - PG errors 0 / 0, DAL errors 0 / 0, CLK to PG 0.159 / 0.323 ns, QLF to PG 0.366 / 0.744 ns
     - none
   * - tb_coltime
     - ff_hot_low
     - PG errors 0 / 0, DAL errors 0 / 0, CLK to PG 0.133 / 0.221 ns, QLF to PG 0.290 / 0.457 ns
     - none
   * - tb_coltime
     - ff_wcs
     - PG errors 0 / 0, DAL errors 0 / 0, CLK to PG 0.097 / 0.178 ns, QLF to PG 0.218 / 0.376 ns
     - none
   * - tb_coltime
     - ss_bcs
     - PG errors 0 / 0, DAL errors 0 / 0, CLK to PG 0.194 / 0.463 ns, QLF to PG 0.464 / 1.093 ns
     - none

Every block works at every crossing. Every ``tb_*`` bench counts zero errors, and every margin and saving
lies above its bound, so no block was mended and no case was added as a row.

- The lowest nominal hold margin is 322 mV (ff, 85 C) and the lowest nominal write margin is 225 mV
  (ss_bcs). The targets apply to the worst of 100 mismatch samples, which the locked rows run at the
  locked corners.
- The smallest sense margin is 180 mV at ss_bcs, followed by 208 mV at fs_cold.
- The limiter saves least at fast and hot: 5.0 % at ff_hot_low and 3.7 % at ff_wcs. It still draws less
  read-0 energy than the bypassed column at every crossing. Its delay overhead is largest at ss_bcs
  (69.8 %), within the 100 % that the technique_overhead row allows at ss_cold.
- The hnm and wm benches place no wire, so ff_wcs gives the same figures as ff_hot_low at 0.855 V.

Listed cases
------------

- **No wire crossing for the read column.** The extracted column's capacitance does not follow the wire
  corner, and the sense and technique benches place no other wire. Their runs at ff_wcs and ss_bcs
  therefore repeat ff_hot and ss_cold. ``signoff sim signoff/tusvel.toml technique --corner ff_hot`` and
  ``signoff sim signoff/tusvel.toml sense --corner ss_cold --samples 0`` printed the same figures to the
  last digit on commit ebd1493 (saving 3.3538 %, overhead 24.18 %, margin 178.71 mV, read-1 margin
  384.12 mV), and were not run again with the wider sense stage. The crossing
  of wires against transistors is not covered for the read column.

Technique on the drawn column
-----------------------------

The technique bench simulated the schematics of the bitcell and rdpath, with 9.6 fF of estimated wire
load on RBL and on VFT, until it was moved onto the read column. Its two rows moved as follows
(``signoff sim signoff/tusvel.toml technique`` at tt and at ss_cold, on commit 21aee5d before the move
and on ebd1493 after it).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic, estimated wires
     - Extracted column
     - Bound
   * - technique_saving
     - tt
     - 14.1 %
     - 12.6 %
     - at least 10 %
   * - technique_overhead
     - ss_cold
     - 73.3 %
     - 86.7 %
     - at most 100 %

With the sense stage widened (commit e961b07), the same two runs give 13.4 % at tt and 69.8 % at ss_cold
on the extracted column.
