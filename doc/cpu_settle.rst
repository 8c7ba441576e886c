CPU of the settling, osc and count_pair benches
===============================================

The settling decks solve the output to a fraction of an LSB through 150 ns of running clock, and the
ring benches follow about 40 ring periods a window. Both are set by where ngspice puts its time points,
so we looked at ngspice's own counts (``rusage all``, now printed by each of these decks) before changing
any option. No circuit, source impedance, edge or measurement rule was changed.

Accuracy rule
-------------

A cut is taken only if, against the deck before it, run side by side on the same bench, corner and seed:

- every ``settle_ns`` moves by at most 0.01 ns and every printed ``residual_lsb`` by at most 0.002 LSB,
  at tt and at ss_cold;
- in ``osc`` and ``count_pair``, every printed figure stays within a tenth of its margin to its row's
  limit, at tt and ss_cold (``osc``) and at ss_hot with the row's five seeds (``count_pair``).

CPU times are user plus system time of the whole ``signoff sim`` (``/usr/bin/time``), on a machine shared
with other jobs, so a pair started together is the comparison. Newton iterations (``Transient
iterations``) do not depend on the load and are given beside them.

Where the time goes
-------------------

- **Drawn array's settle deck.** The array extracted with resistance holds 3,930 resistors, 830 capacitors
  and 324 devices on 1,317 nets (commit 1489894's layout). Matrix factorisation takes 77 % of the analysis,
  about 29 ms an iteration, at 2.8 iterations a time point. Of about 9,000 accepted points in 175 ns,
  two thirds lie at the clock edges (about 60 points an edge, steps down to 0.2 ps after each breakpoint of
  the clock source), and the rest sit at the 50 ps maximum step.
- **Truncation error, not Newton.** The deck's reltol of 1e-5 matters through the truncation error: with
  reltol 1e-4 and trtol 0.7, which keep the truncation tolerance and loosen Newton's, the tt run read
  0.88297 ns and -0.0046693 LSB against 0.88296 ns and -0.0046714 LSB, with 4 % fewer iterations. The
  shift of 0.02 ns measured earlier at reltol 1e-4 came from the larger time steps. The floor that chgtol
  sets for small charges limits the steps at the clock edges most.
- **Core settle deck.** The same pattern through 538 ns with the array extracted with capacitance only:
  118,000 iterations at tt, at about 7 ms each.
- **osc.** The matrix is small (1,668 equations); loading the devices takes 92 % of the analysis. About
  half of the points sit at the 0.1 ns maximum step, and 3,150 points of each transient were rejected.

Cuts taken
----------

All runs with seed 1. Before and after were started together.

============= ========= ======= ========================== ========================== =================================
bench         corner    commit  before: CPU-s, iterations  after: CPU-s, iterations   figures before -> after
============= ========= ======= ========================== ========================== =================================
unit_array    tt        978a3d6 1,271, 28,521              769, 17,351 (-39 %)        settle 0.88292 -> 0.87944 ns;
settle                                                                                residual -0.00467 -> -0.00470 LSB
unit_array    ss_cold   978a3d6 1,700, 28,537              998, 18,412 (-35 %)        settle 1.8693 -> 1.8741 ns;
settle                                                                                residual 0.00073 -> 0.00071 LSB
settle (core) tt        188be97 857, 117,957               588, 75,842 (-36 %)        single 0.88373 -> 0.88055 ns,
                                                                                      toggled 0.84476 -> 0.84271 ns;
                                                                                      residuals -0.00475 -> -0.00476,
                                                                                      -0.01222 -> -0.01230 LSB
settle (core) ss_cold   188be97 883, 113,898               611, 77,866 (-32 %)        single 1.87033 -> 1.87534 ns,
                                                                                      toggled 2.23655 -> 2.23546 ns;
                                                                                      residuals 0.00072 -> 0.00071,
                                                                                      0.00895 -> 0.00891 LSB
============= ========= ======= ========================== ========================== =================================

The cut in both settle decks is ``chgtol=5e-14 abstol=1e-10`` beside reltol 1e-5, and a 200 ps maximum
step in place of 50 ps. The largest move is 5.0 ps of the core's single step at ss_cold, and no residual
moved by more than 0.0001 LSB. Before is commit 1489894 (the decks with ``rusage all`` only).

Cuts measured and not taken
---------------------------

Runs of the drawn array's settle deck at tt, seed 1, each a whole run unless said:

=================================================== ============ ============ ============== ===============
cut                                                 CPU-s        iterations   settle_ns      residual_lsb
=================================================== ============ ============ ============== ===============
none (1489894)                                      1,075        28,474       0.88296        -0.0046714
reltol 1e-4, trtol 0.7 (started with the one above) 992          27,397       0.88297        -0.0046693
maximum step 100 ps                                 1,180        25,262       0.88302        -0.0046666
trtol 20                                            965          23,385       0.87743        -0.0046922
maximum step 100 ps, abstol 1e-10, chgtol 3e-14     954          20,780       0.88158        -0.0046760
=================================================== ============ ============ ============== ===============

- reltol 1e-4 with trtol 0.7 is free but saves only 4 % of the iterations; we kept one tolerance.
- The 100 ps step and the chgtol of 3e-14 went into the cut taken, at 200 ps and 5e-14.
- trtol 20 used half the settle_ns allowance at tt alone; it was not run at ss_cold.

The first 25 ns of the same deck (the step and 6 ns after it), against the whole run's waveform and final
value, tt: chgtol 1e-13 cut the iterations by 30 % and moved the band exit by 7.6 ps; chgtol 3e-14 by 15 %
and 1.2 ps; trtol 14 by 13 % and 2.6 ps; abstol 1e-10 by 4 % and under 0.1 ps; pivrel 1e-6 by under 1 %;
maxord 3 changed nothing. At ss_cold the cut taken moved the exit by 4.6 ps there, against 5 ps in the
whole run.

Tightening the tolerances only around the step, with ``stop`` and ``resume`` and an ``option`` command
between them, does not work in ngspice 45: a resumed transient keeps the options that it started with
(a toy RC deck gave the same points with reltol 1e-3 after the stop as with 1e-5).

osc
---

The tt run alone, by hand on the deck that signoff wrote; iterations are ngspice's count for the second
transient (reference 1 % higher), against 60,333 and count_step_pct 0.13481 %:

======================================= ========== ==================================================
cut                                     iterations figures
======================================= ========== ==================================================
maximum step 0.5 ns                     60,850     count_step 0.13625 %; 5,075 points rejected
trtol 20                                47,306     count_step 0.13919 %
abstol 1e-10, chgtol 1e-13              38,407     count_step 0.13694 %, settle_margin 75.34 ns
the same at a 0.5 ns step               29,611     fails: the ring's period still moves at the end
the same at a 0.2 ns step               29,622     count_step 0.15396 %, settle_margin 49.9 ns
======================================= ========== ==================================================

The ring needs the 0.1 ns maximum step. abstol 1e-10 with chgtol 1e-13, run side by side with the
deck before it (commit 188be97), kept every figure that a row judges within a tenth of its margin at tt
(1,024 against 680 CPU-s, three runs) and ss_cold (995 against 686 CPU-s), but at tt, 1.08 V,
cell_time_us fell from 1.848 to 1.828 us, more than a tenth of its 0.152 us margin. The figure is a step
function of the weak cell's period: with the logic's sequence the cell time drops by 20 to 24 ns where
the weak period passes 24.665 ns, and the run before sat at 24.656 ns. chgtol 1e-13 moved the
sensitivity from 0.835 to 0.849 and so the weak period across that step. It was not taken.

The same options at chgtol 5e-14, for osc and count_pair, were not run to the end; both decks keep
their tolerances.
