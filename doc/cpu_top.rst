CPU time of the top bench
=========================

The top bench runs 1.2 us of the whole DAC on transistors, with the logic in Icarus through d_cosim. Its
cost is the analog solver's Newton iterations. Each one loads about 1,000 PSP devices, and ngspice's
rusage puts 90 % of the analysis time in loading them, 7 % in factoring and solving the matrix, 2 % in
the truncation-error test and about 1 % in the events, the bridges and Icarus. The cuts below change
only how the deck is simulated. The circuit, the sources and their edges, the sequence and the figures
stay as they were.

A cut is taken only if count_err and mask_err stay as they were and ramp_err_lsb moves by 0.005 LSB at
most, at tt and at ss_cold, each measured. The same rule stands beside the options in
``benches/gen_top.py``.

Where the time goes
-------------------

Before the cuts (commit f330cd6, seed 1) a run took 124,664 Newton iterations at tt, with 29,393 accepted
and 7,129 rejected time points, and 133,026 at ss_cold. The accepted points and the CPU time by phase of
the sequence, at tt:

============================== ============ ============= =========== ============= ===========
phase                          span (ns)    points/ns     CPU share   points/ns     CPU share
                                            f330cd6       f330cd6     683a545       683a545
============================== ============ ============= =========== ============= ===========
reset, count writes, start     0 to 98      22.4          8.5 %       10.2          8.7 %
ring runs (probe, cells 0, 1)  98 to 514    25.6          41.7 %      8.6           35.9 %
logic idle until the ramp      514 to 937   19.1          25.6 %      8.5           28.1 %
ramp, 64 codes and 2 more      937 to 1200  32.2          24.2 %       12.9          27.4 %
============================== ============ ============= =========== ============= ===========

The CPU shares come from ngspice's own clock at every accepted point (``set ngdebug`` and the vector
speedcheck), in runs of the same decks that differ only by that vector and took the same iterations. At
ss_cold the ring runs until 578 ns and takes 43 % of the CPU time before the cuts and 39 % after.

The clock sets the cost. With the logic idle a clock cycle took 76 accepted points, 82 % of them within
0.25 ns after an edge, where steps of 1 to 10 ps follow the clock source's 50 ps edge, the kit buffer and
the clock inverters of the 19 latches. The 0.5 ns maximum step was reached 3.3 times a cycle.
While the ring runs a cycle takes a third more points, each with more iterations, and during the ramp,
where the drivers and the outputs move every cycle, two thirds more.

One time point in five was rejected by the truncation-error test, whose tolerance on a charge below
chgtol (1e-14 C, 10 fF at 1 V) is reltol x chgtol / step. At reltol 1e-3, raising chgtol to 1e-13 left
199 of 3,277 rejections. Nearly all of them came from charges below 0.1 pC there.

Cuts
----

Each cut was run through ``signoff sim`` at seed 1, from a scratch configuration that includes
``signoff/bucket_pair.toml`` and names the deck of f330cd6 with the option added, and is compared with
the deck before it. The screening runs were not side by side, and the machine's load varied (load
average 5 to 11 on 8 cores). Their CPU times differ by up to 25 % for the same work. Newton iterations
are the measure that load does not move.

================================= ======== ================== ================ ================== ========
cut                               corner   iterations         CPU-s            ramp_err_lsb       taken
================================= ======== ================== ================ ================== ========
reltol 1e-3 (header 1e-4)         tt       124,664 -> 71,018  957 -> 630       0.02261 -> 0.02302 yes
                                  ss_cold  133,026 -> 67,253  1,154 -> 733     0.01634 -> 0.01651 yes
chgtol 1e-13, on reltol 1e-3      tt       71,018 -> 46,311   630 -> 451       0.02302 -> 0.02436 yes
                                  ss_cold  67,253 -> 46,815   733 -> 506       0.01651 -> 0.01710 yes
chgtol 1e-13 alone                tt       124,664 -> 79,596  957 -> 811       0.02261 -> 0.02296 in pair
trapezoidal, on reltol 1e-3       tt       71,018 -> 56,868   630 -> 576       0.02302 -> 0.02314 no
trapezoidal, on both taken        tt       46,311 -> 45,067   451 -> 489       0.02436 -> 0.02166 no
maximum step 2 ns, on reltol 1e-3 tt       71,018 -> 70,368   630 -> 718       0.02302 -> 0.02295 no
maximum step 2 ns, on both taken  tt       46,311 -> 45,283   451 -> 397       0.02436 -> 0.02427 no
                                  ss_cold  46,815 -> 45,877   506 -> 481       0.01710 -> 0.01679 no
trtol 14 (xtrtol), on reltol 1e-3 tt       71,018 -> 55,917   630 -> 508       0.02302 -> 0.02340 no
chgtol 1e-12, on reltol 1e-3      tt       46,311 -> 39,865   451 -> 403       0.02436 -> 0.02691 no
                                  ss_cold  46,815 -> 42,032   506 -> 459       0.01710 -> 0.01689 no
dac_bridge edges 100 ps, on both  tt       46,311 -> 46,327   451 -> 497       0.02436 -> 0.02438 no
================================= ======== ================== ================ ================== ========

count_err and mask_err were 0 in every run. The chgtol 1e-12 rows compare with chgtol 1e-13.

Measured side by side, each pair started at once on the same bench, corner and seed, the committed deck
before and after the taken cuts:

========= ================== ================== ================== =================== =========================
corner    commit             CPU-s (user+sys)   iterations         ramp_err_lsb        counts (cell 0, cell 1)
========= ================== ================== ================== =================== =========================
tt        f330cd6            1,130              124,664            0.022611            50, 51
tt        683a545            426                46,311             0.024358            50, 50
ss_cold   f330cd6            1,466              133,026            0.016339            59, 58
ss_cold   683a545            474                46,815             0.017096            59, 59
========= ================== ================== ================== =================== =========================

Each count equals the count expected from the same run's edges, so count_err stays 0. A count moves by
one where the ring's period moves the window's last OSC edge across a clock edge.

The other two corners of the rows ran once on 683a545, with no run before the cut beside them: ss_hot
0.025715 LSB in 47,666 iterations (466 CPU-s) and ff_hot 0.028477 LSB in 46,237 iterations (443 CPU-s),
with no count or mask error. The CI run of b1c7ab9, on the same circuits and the deck before the cuts,
gave at most 0.031 LSB, at ff_hot.

The ring's period
-----------------

The figures of top do not rest on the ring's accuracy, because count and expected count come from the
same waveform. The ring's period does move with the tolerances, and these cuts must not be carried into
the benches that judge it (``osc``, ``count_pair``). Mean period over the 14 periods of the two windows,
and the spread from period to period:

===================================== ====================== ======================
deck                                  tt (ns, spread ps)     ss_cold (ns, spread ps)
===================================== ====================== ======================
f330cd6                               25.140, 35             29.371, 7
reltol 1e-3                           24.946, 103            29.016, 87
reltol 1e-3, chgtol 1e-13 (683a545)   24.971, 120            29.338, 147
chgtol 1e-13 alone                    25.039, 57
trapezoidal on 683a545                25.046, 269
maximum step 2 ns on 683a545          24.669, 242            29.017, 308
trtol 14 on reltol 1e-3               24.855, 346
chgtol 1e-12 on reltol 1e-3           25.006, 90             29.511, 125
===================================== ====================== ======================

Why the others were not taken
-----------------------------

- Trapezoidal integration saved 20 % on reltol 1e-3 alone, but only 2.7 % once chgtol was raised, since
  it saved mostly rejected points. It also rings from point to point on the buffered clock, up to 0.05 V
  about the rail until the next edge, and doubles the ring's spread. Gear stays.
- A 2 ns maximum step saved about 2 % at both corners. It lengthens the steps on the ring's slow ramps,
  which moved the ring's period by a further 1.2 % at tt and doubled its spread.
- trtol 14 saved 21 % on reltol 1e-3 alone, with the ring's spread at 1.4 % of its period. It was not run
  on the taken pair.
- chgtol 1e-12 saved a further 14 % at tt and 10 % at ss_cold, and held the rule, but it moved the ramp's
  error by 0.0043 LSB at tt from the deck before the cuts, most of the 0.005 LSB allowed. It is the next
  cut to take if top must shrink again.
- The dac_bridge's edges at 100 ps in place of 50 ps changed nothing (16 more iterations). The events,
  the bridges and Icarus take about 1 % of the analysis time, and the bridges stay as they were.
- chgtol 1e-13 alone, with the header's reltol, saved 36 % and kept the ring within 0.4 %. It is taken
  only together with reltol 1e-3, which brings the saving to 63 %.

Not tried:

- KLU, which once cut top by 11 % but took ten times the iterations once the drawn array's coupling
  capacitors were in.
- A longer print step, which sets the grid of ``linearize`` that the post reads.
- Fewer saved vectors. The deck saves only those that the post reads.

Scaling with the deck's length
------------------------------

The tolerances act on every clock edge, and their saving grows with the deck. Every phase lost 54 to 66 %
of its points. Where the calibration logic moves CAL_DONE, and with it the ramp's start, each clock
cycle added or removed costs 34 accepted points at tt after the cuts against 76 before, about 1.1 CPU-s
against 2.7 in the side-by-side pair above. The ring's phase is set by CAL_N, N_TARGET and M, and the
ramp's by its 64 codes. The maximum step binds only in quiet stretches, and its 2 % grows with the idle
time alone. Trapezoidal integration and trtol act on every edge, as the tolerances do.
