CPU time of the inl bench
=========================

Each run of ``inl`` simulates three ngspice decks. The first sweep holds each half cell alone for 30 ns,
then every cell off, then the 256 codes in natural order for 6 ns each (2.0 us in all). The ring deck
takes the ring's period at three currents around the cells' mean, 700 ns each. The second sweep runs the
codes in the order that the logic gives. CI runs the bench 20 times (4 corners x 5 seeds), and at about
150 CPU-minutes it is the largest item of a CI run. Nearly all of a run is the two sweeps, whose time
points crowd into the first ns after D moves.

With the changes below, a run takes about 45 % less CPU at tt and at ss_cold. If the other corners and
seeds behave alike, which was not measured, the bench drops from about 150 to about 80 CPU-minutes in CI.

How we measured
---------------

- Seed 1 at tt and at ss_cold, the worst corner. ``signoff sim`` runs no fewer than two samples, so we ran
  the bench's command by hand with the SIGNOFF_* variables that signoff sets, and with the header, netlist
  and .spiceinit that ``signoff sim`` wrote for seed 1.
- Each change ran beside an unchanged run of commit 3acc40b, both started together on the same corner and
  seed. A single change ran as 3acc40b's bench with that change alone, and the changes taken together ran
  as commit 273e8d0. The 8 cores were shared with other jobs (load 4 to 16), so the unchanged run took 536 to 760 CPU-s
  at tt and 628 to 851 CPU-s at ss_cold. Only the two runs of a pair compare.
- CPU is the user and system time of the whole command (``/usr/bin/time``). The two sweeps' Newton
  iterations, from ngspice's ``rusage``, do not depend on the load and are given beside it.
- Every unchanged run printed the same figures, counts and order.
- ``signoff sim`` of 273e8d0 at tt with two samples printed the same figures for seed 1 as our run by hand,
  and took 623 CPU-s for both seeds.

A change is taken only if the counts and the order stay the same and inl_cal_lsb, inl_raw_lsb,
dnl_cal_lsb, dnl_raw_lsb and model_err_lsb each move by at most 0.002 LSB, at tt and at ss_cold, seed 1.

The bench before the changes
----------------------------

One run of 3acc40b, started beside the first change, took 536 CPU-s at tt (first sweep 239 s, ring deck
46 s, second sweep 251 s) and 628 CPU-s at ss_cold (305, 45 and 277 s). Logic, model and reading take a
few seconds. The sweeps took 77,742 Newton iterations at tt and 77,648 at ss_cold.

Counts and order, the same in every run but one (reltol=1e-3 in the ring deck, below):

- tt: m_periods 68, counts 848 844 853 850 846 853 848 850 839 845 850 845 853 846, order (3,9) (5,1)
  (2,8) (12,11) (10,4) (7,13) (0,6).
- ss_cold: m_periods 58, counts 846 842 851 849 844 852 846 849 837 843 848 843 852 844, order (10,4)
  (2,11) (5,8) (12,1) (0,6) (7,13) (3,9).

Results
-------

Each change alone, then those taken together. Before and after are the two runs of one pair.

================================ ======= ====== ====== ====== ================== ======================== =====
change                           corner  CPU-s  CPU-s  CPU    sweeps' Newton     largest move (LSB)       taken
                                         before after         iterations
================================ ======= ====== ====== ====== ================== ======================== =====
reltol=1e-3 in the sweeps        tt      536    327    -39 %  77,742 to 46,492   model_err -0.0002        yes
reltol=1e-3 in the sweeps        ss_cold 628    407    -35 %  77,648 to 47,200   model_err -0.0003        yes
trtol=40 in place of 20          tt      632    541    -14 %  77,742 to 68,528   model_err -0.0001        yes
trtol=40 in place of 20          ss_cold 851    764    -10 %  77,648 to 67,739   model_err -0.0001        yes
second sweep from code 30        tt      681    649    -5 %   77,742 to 73,358   inl_cal -0.0006          yes
second sweep from code 30        ss_cold 818    766    -6 %   77,648 to 73,362   model_err +0.0001        yes
ring runs stop after their edge  tt      661    655    -1 %   unchanged          none                     yes
ring runs stop after their edge  ss_cold 731    715    -2 %   unchanged          none                     yes
maximum step 2 ns                tt      760    743    -2 %   77,742 to 74,922   dnl_raw -0.0001          no
maximum step 2 ns                ss_cold 804    793    -1 %   77,648 to 75,324   model_err -0.0001        no
code hold 5 ns                   tt      672    663    -1 %   77,742 to 76,138   model_err +0.0039        no
reltol=1e-3 in the ring deck     tt      635    623    -2 %   unchanged          dnl_cal +0.0170          no
second sweep from codes 0, 31    tt      694    651    -6 %   77,742 to 73,427   check failed             no
all taken                        tt      552    308    -44 %  77,742 to 39,126   inl_cal -0.0005          
all taken                        ss_cold 744    405    -46 %  77,648 to 40,962   model_err -0.0008        
maximum step 2 ns, on all taken  tt      353    350    -1 %   39,126 to 37,787   model_err +0.0003        no
================================ ======= ====== ====== ====== ================== ======================== =====

Figures printed by each run (LSB):

================================ ======= ======== ======== ======== ======== =========
run                              corner  inl_cal  inl_raw  dnl_cal  dnl_raw  model_err
================================ ======= ======== ======== ======== ======== =========
unchanged (3acc40b)              tt      0.16551  0.272772 0.20814  0.299243 0.0223222
reltol=1e-3 in the sweeps        tt      0.165507 0.272754 0.208134 0.299398 0.0220863
trtol=40                         tt      0.165513 0.272768 0.208142 0.299248 0.0222555
second sweep from code 30        tt      0.164939 0.272772 0.208137 0.299243 0.0224467
ring runs stop after their edge  tt      0.16551  0.272772 0.20814  0.299243 0.0223222
maximum step 2 ns                tt      0.16553  0.272778 0.208118 0.299154 0.0223099
code hold 5 ns                   tt      0.165561 0.27267  0.208123 0.299668 0.0261825
reltol=1e-3 in the ring deck     tt      0.182157 0.272772 0.225125 0.299243 0.0186028
all taken (273e8d0)              tt      0.165024 0.272716 0.20811  0.299527 0.0218686
all taken, maximum step 2 ns     tt      0.164954 0.272655 0.208015 0.299508 0.0221474
unchanged (3acc40b)              ss_cold 0.198125 0.329035 0.239454 0.363374 0.0147444
reltol=1e-3 in the sweeps        ss_cold 0.198146 0.329012 0.239599 0.363481 0.0144636
trtol=40                         ss_cold 0.19813  0.329022 0.239454 0.363345 0.0146341
second sweep from code 30        ss_cold 0.198166 0.329035 0.239451 0.363374 0.0148172
ring runs stop after their edge  ss_cold 0.198125 0.329035 0.239454 0.363374 0.0147444
maximum step 2 ns                ss_cold 0.198152 0.329041 0.239419 0.363335 0.014669
all taken (273e8d0)              ss_cold 0.198203 0.328992 0.239742 0.363625 0.013972
================================ ======= ======== ======== ======== ======== =========

Notes on each change
--------------------

- **reltol=1e-3 in the sweeps** (0550ba4). An ``.option`` line in both sweep decks, after the header's
  reltol=1e-4. Fewer time points (9,550 to 6,412 in the first sweep at tt) and fewer iterations a point.
  The ring deck keeps the header's reltol.
- **trtol=40 in place of 20** (0550ba4). The time points in the first ns after D moves are set by the
  truncation error, and trtol=40 takes 13 % of them.
- **Second sweep from code 30** (85701ba). Codes 0 to 31 switch the binary cells alone and have the same
  pattern in both orders. The second sweep now starts at code 30 and takes codes 0 to 29 from the first
  sweep. Codes 30 and 31 check that both decks simulate the same draw (0.0022 and 0.0009 LSB apart at tt,
  against 0.01 allowed). A first try that kept codes 0 and 31 failed that check: code 31, reached from
  code 0 in one step, read 0.031 LSB apart from the first sweep's, still settling after 6 ns.
- **Ring runs stop after their edge** (273e8d0). The ring's first current is the lowest, and its run
  keeps the full 700 ns. The two faster runs stop 10 ns after the first run's last measured edge. Their
  time steps up to that point are those of a full run, so the periods and every figure are exactly as
  before. The ring deck's time points fall from 44,857 to 38,744 at tt (67 to 59 s) and from 43,935 to
  41,759 at ss_cold (50 to 47 s). At ss_cold the slowest ring's last edge comes at 638 ns.
- **Maximum step 2 ns** (not taken). It passes the accuracy, but it saves 1 to 2 % of CPU and 3 to 4 %
  of the iterations, alone and on top of the changes taken. That is within the spread of a pair, and the
  1 ns step stays.
- **Code hold 5 ns** (not taken). model_err moved by 0.0039 LSB at tt, for 1 % of CPU. ss_cold was not run.
- **reltol=1e-3 in the ring deck** (not taken). The periods moved by 0.03 to 0.04 %, enough to move the
  counts of cells 0, 7, 8, 9 and 11 by one at tt, which changed the order to (10,4) (7,11) (2,8) (12,13)
  (0,6) (5,1) (3,9) and moved dnl_cal by 0.017 LSB and inl_cal by 0.017 LSB. ss_cold was not run. The
  counts are that close to their steps, so the ring deck's settings should not be loosened.

With the changes taken, the ring deck is about 15 % of a run (48 of 308 CPU-s at tt). Its cost is the 50 ps
maximum step over 700 ns. Its periods move the counts, as the reltol run shows, so we left it as it is.

Binary cells in the record
--------------------------

``inl_result.txt`` used to write the binary cells from IOUTP alone, 5.8 ns after they switch, inside the
common-mode tail that follows each switching (design review, E4). They now come from the first sweep's
differential output, a cell moved from IOUTN to IOUTP changing IOUTP - IOUTN by twice its current
(31e8c5b). At tt, seed 1, the IOUTP reading was 0.13, 0.30, 0.53, 0.79 and 1.32 uA higher for b0 to b4
(0.008 to 0.083 LSB). The half cells are still read from their 30 ns singles. No figure and no row moves,
because INL, DNL and the model already used the differential output.
