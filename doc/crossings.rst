Crossings of the operating ranges
=================================

The four locked corners hold each extreme of process and temperature at one supply. Section 8 of the
specification also asks for the combinations that no corner holds, and ``make crossings`` runs each
block's shortest bench there once, outside CI. Passives were also set to the other end of their range
from the transistors (ss with best-case resistors and capacitors, ff with worst-case), through the two
corners in ``benches/crossings.toml``.

The run used commit 49ab09e with the three-round crossings target of the Makefile, on 2026-12-23, in
``build/crossings/``. As in CI, the unit array is drawn and extracted with its capacitance, and the other
blocks are on their schematics. ``osc`` and ``settle`` ran with no mismatch, ``inl`` with seeds 1 and 2
(``signoff sim`` takes no single sample), and ``top`` at tt at both supplies.

Results
-------

Worst figure of each bench at each crossing, against the limit of its row:

============== ===== ========== ============= ============ ============ ============ ============ ==========
corner         VDD   settle     count_step    cell_time    ring_wait    cd - s       inl_cal      dnl_cal
               (V)   (ns)       (%)           (us)         (ns)         (V)          (LSB)        (LSB)
============== ===== ========== ============= ============ ============ ============ ============ ==========
limit                <= 3       <= 0.25       <= 2         >= 0         >= 0.1       <= 0.8       <= 0.5
ss_cold        1.32  0.990      0.133         1.848        89.4         0.420        0.198        0.236
ss_hot         1.32  0.983      0.136         1.828        87.1         0.333        0.153        0.170
ff_hot         1.08  0.883      0.145         1.812        41.5         0.230        0.142        0.188
tt             1.08  1.376      0.141         1.824        72.8         0.225        0.162        0.208
tt             1.32  0.925      0.135         1.820        78.9         0.417        0.164        0.208
ss_cold_bcs    1.08  2.521      0.144         1.804        76.2         0.223        0.198        0.251
ff_hot_wcs     1.32  0.928      0.132         1.836        80.7         0.415        0.136        0.166
============== ===== ========== ============= ============ ============ ============ ============ ==========

``top`` at tt: ramp error 0.0230 LSB at 1.08 V and 0.0228 LSB at 1.32 V against 0.5 LSB, and no count
or LUT error at either supply.

Every row that applies met at every crossing. The narrowest margins are these:

- ``settle`` at ss_cold_bcs, 1.08 V: 2.52 ns for the toggled step and 2.17 ns for the single one,
  against 2.24 ns at the locked ss_cold corner. Only the passives differ between the two corners; which
  of them costs the 0.3 ns has not been traced.
- ``ring_wait`` at ff_hot, 1.08 V: 41.5 ns, where the ring runs fastest at 48 MHz and takes 32.7 ns to
  settle after the mux switches.

Rows budgeted at ss_cold alone
------------------------------

``mux_drop`` (50 mV) and ``cell_source`` (s at most 0.30 V) hold where the measuring headroom is least, at
ss_cold. ``signoff sim --corner`` applies every row at the corner given, so at the other crossings these
two print as missed, for instance a 61 mV drop at ff_hot_wcs, 1.32 V, where the headroom (cd - s 0.415 V)
is the largest. At the two ss_cold crossings both hold: 47 mV and 0.279 V at 1.32 V, 39 mV and 0.245 V
with best-case passives at 1.08 V.
