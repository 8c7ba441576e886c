# Bucket-Pair

Bucket-Pair is an 8-bit, 250 MS/s current-steering DAC in IHP SG13G2: 4 mA full-scale differential output
into 50 ohm and 1 pF per side, 1.2 V (1.08 to 1.32 V), -40 to 85 C, from a 125 uA reference current. Its
three MSBs are fourteen half cells of 16 LSB. An on-chip current-starved ring oscillator measures each half
cell through a mux, as the count of reference half periods over a fixed number of oscillator periods; the
logic takes each cell's current as the reciprocal of its count, sorts the cells in three stages (3S-CS: pairs
smallest with largest into seven virtual unary cells, then groups and orders the pairs), and writes the
switching order into a look-up-table decoder. The five LSBs are binary cells. Everything analog is
transistor-level SPICE on the kit's sg13_lv devices, rppd and cap_cmim; the logic is SystemVerilog.

```
 CLK 250 MHz  RST_N  CAL_START  CAL_N  N_TARGET  CNT port  CODE[7:0]     CAL_DONE CAL_ERR
     |          |        |        |       |         |         |              ^       ^
 +---+----------+--------+--------+-------+---------+---------+--------------+-------+--+
 | bp_top (rtl/): bp_meas (probe, M, counts) -> bp_cal (sequence, count file)           |
 |                -> bp_sort3s (currents 2^22/c, three stages) -> bp_lut (LUT, D register)|
 +---^------------+---------------+-----------------+--------------+--------------------+
     | OSC        | OSCEN         | MUXEN[13:0]     | DIS[13:0]    | D[18:0] (kit buffers)
 +---+---------+  |        +------+------+   +------+--------------+------+
 | ring_osc    |<-+  MEAS  | meas_mux    |   | sw_driver x19: latch open  |
 | starved     |<--------- | 14 taps     |   | while CLK low, VSWL..VDD   |
 | ring + MIM  |           +------+------+   +-------------+--------------+
 +-------------+                  | cd[13:0]               | GP, GN x19
          +------+        +-------+------------------------+------+
 IREF --->| bias |--VBC-->| cell_sw x19: cascode + switch pair    |--> IOUTP, IOUTN
 125 uA   |      |--VSWL->+-------+-------------------------------+    50 ohm || 1 pF
          |      |                | s[18:0]                              to VDD, each side
          |      |--VBN-->+-------+-------------------------------+
          +------+        | unit_array: 255 units, 14 x 16 + 16,8,4,2,1 (+ 69 dummies)  |
                          +--------------------------------------------------------------+
```

## Results

Figures from the whole `signoff run signoff/bucket_pair.toml` that `.ci/run` made on a clean clone of commit
db8beab (2026-12-22; SIGNOFF OPEN, its spec check 60 minutes on 8 cores), over the four locked corners (tt,
ss_cold, ss_hot, ff_hot), the two crossings and five mismatch seeds where a row asks for them. All are on the
schematic: transistors with estimated wire loads; nothing is drawn or extracted yet, and the model is not
built. `signoff/pending` lists what is not met or not built.

| row (specification, section 6) | limit | figure: worst (range) | where | from |
|---|---|---|---|---|
| function_tt, function: settled 64-code ramp, whole DAC with the logic | <= 0.5 LSB | 0.025 LSB (0.015 to 0.025) | ff_hot; 4 corners | schematic |
| measure_tt, measure: counts of cells 0 and 1 against the window | <= 1 count | 0 | 4 corners | schematic |
| lut_tt, lut: switch states against the sorted LUT | 0 | 0 | 4 corners | schematic |
| 1, inl_cal: INL after calibration | <= 0.8 LSB | 0.244 LSB (0.074 to 0.244) | ss_cold seed 1; 4 corners x 5 seeds | schematic |
| 1, inl_raw: INL before calibration (printed beside) | none | 0.110 to 0.422 LSB | 4 corners x 5 seeds | schematic |
| 2, dnl_cal: DNL after calibration | <= 0.5 LSB | 0.273 LSB (0.092 to 0.273) | ss_cold seed 1; 4 corners x 5 seeds | schematic |
| 3, settle: full-scale step to 0.5 LSB | <= 3 ns | 1.87 ns (0.88 to 1.87) | ss_cold; 4 corners | schematic |
| 4, count_step: one count step | <= 0.25 % | 0.159 % (0.129 to 0.159) | ss_hot; 4 corners | schematic |
| 4, cell_time: time to measure one cell | <= 2 us | 1.869 us (1.860 to 1.869) | ss_hot; 4 corners | schematic |
| 4, count_step_fast | <= 0.25 % | 0.145 % | ff_hot at 1.08 V | schematic |
| 4, cell_time_slow | <= 2 us | 1.886 us | ss_cold at 1.32 V | schematic |
| 7, supply: converting at full-scale code | <= 10 mA | 4.37 mA, transistors only | tt | schematic; the logic's share is not added yet |
| 5, cal_gain; 6, sfdr; model_fit | | not measured: the model is not built | | model |

In the same run the `osc` bench puts the ring at 34 to 48 MHz over the corners and the two crossings, with a
count-versus-current sensitivity S of 0.75 to 0.92, and the measured cell's cd - s at 0.17 to 0.42 V; in the
`inl` runs at tt, seeds 1 and 2, the 14 half cells spread by 0.33 and 0.53 % (one sigma), M is 68 periods and
the full scale is 4.05 and 4.03 mA. The whole run is long: `top` takes about 35 minutes a corner and `inl`
about 12 minutes a run, so CI takes about an hour on 8 cores, over its 30-minute aim.

After that run the `inl` bench holds each single-cell pattern 60 ns instead of 10 ns, so that the order rests
on settled currents (`doc/failures.rst`). Run again at tt alone (`signoff sim signoff/bucket_pair.toml inl
--corner tt --samples 2`, 2026-12-22), seeds 1 and 2 give inl_cal 0.222 and 0.149 LSB, dnl_cal 0.224 and
0.150 LSB, inl_raw 0.313 and 0.251 LSB; the other corners and seeds have not been run with this change.

## Use

The main job, the whole DAC on transistors with the logic in Icarus through d_cosim at the typical corner
(12 counts written through the count port, cells 0 and 1 measured, sorted, LUT written, 64-code ramp):

    make top

The tests (measurements, the 3S-CS reference, the logic in Icarus, the generated files):

    make test

`make build` compiles the logic; `make inl`, `make settle`, `make osc`, `make supply`, `make logic_cases`
run one bench at the typical corner. `.ci/run` installs what the project uses, builds, runs `make test` and
then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs `signoff` (its sign-off tool, installed on the machine) and, under `$PDK_ROOT`, the IHP
SG13G2 kit; also ngspice with its d_cosim Icarus interface, Icarus Verilog, Yosys with read_slang, and
python3 with numpy and pytest. `signoff run signoff/bucket_pair.toml` judges every row of the
specification at the locked corners; its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is listed in `signoff/pending`, which holds every row not met yet
and every part not built yet.

## Files

`ip/` circuits (one leaf a file; `ip/dac_core.spice` instantiates them), `rtl/` logic, `benches/` decks and
command benches, `measure/` the Python that turns waveforms and sweeps into figures, `tests/` its tests
(inputs in `tests/cases/`), `signoff/` the configuration, the locked limits and the pending list, `doc/`
the design review (`doc/design_review.rst`) and the design failures (`doc/failures.rst`).
