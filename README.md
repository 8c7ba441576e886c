# Bucket-Pair

Bucket-Pair is an 8-bit, 250 MS/s current-steering DAC in IHP SG13G2: 4 mA full-scale differential output
into 50 ohm and 1 pF per side, 1.2 V (1.08 to 1.32 V), -40 to 85 C, from a 125 uA reference current. Its
three MSBs are fourteen half cells of 16 LSB. An on-chip current-starved ring oscillator measures each half
cell through a mux, as the count of reference half periods over a fixed number of oscillator periods. The
logic takes each cell's current as the reciprocal of its count, sorts the cells in three stages (3S-CS: pairs
smallest with largest into seven virtual unary cells, then groups and orders the pairs), and writes the
switching order into a look-up-table decoder. The five LSBs are binary cells. Everything analog is
transistor-level SPICE on the kit's sg13_lv devices, rppd and cap_cmim. The logic is SystemVerilog, clock-gated
outside calibration, and goes through the kit's stock OpenROAD flow (`flow/`). The 255 unit sources are drawn
(`layout/unit_array.py`), checked and extracted. A real-number model (`model/`) runs the full calibration with
the real logic over 200 mismatch draws. The datasheet is `doc/datasheet.rst`.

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
          +------+        | unit_array: 255 units, 14 x 16 + 16,8,4,2,1 (+ 69 dummies), drawn |
                          +--------------------------------------------------------------------+
```

![The unit array, 92 um x 156 um](doc/unit_array.png)

## Results

Figures from the whole `.ci/run` on a clean clone of commit 0ec21f0 (2026-12-24; the commits after it change CI's schedule and back, and the
documents), over the four locked
corners (tt, ss_cold, ss_hot, ff_hot), the two crossings that rows name, and five mismatch seeds where a row
asks for them. `signoff run signoff/unit_array.toml` ended SIGNOFF PASS. `signoff run
signoff/bucket_pair.toml` ended SIGNOFF OPEN: every row passed but the project's `logic_area`, which is
listed in `signoff/pending` with its five recorded attempts.

In `bucket_pair` every block is on its schematic except the unit array, which is drawn and extracted with its
capacitance (signoff prints these rows "on the schematic"). In `unit_array` the array is extracted with its
resistance too, and the rest of the core stays schematic.

| row (specification, section 6) | limit | figure: worst (range) | where | from |
|---|---|---|---|---|
| function_tt, function: settled 64-code ramp, whole DAC with the logic | <= 0.5 LSB | 0.028 LSB (0.017 to 0.028) | ff_hot; 4 corners | schematic, array drawn |
| measure_tt, measure: counts of cells 0 and 1 against the window | <= 1 count | 0 | 4 corners | schematic, array drawn |
| lut_tt, lut: switch states against the sorted LUT | 0 | 0 | 4 corners | schematic, array drawn |
| 1, inl_cal: INL after calibration | <= 0.8 LSB | 0.198 LSB (0.045 to 0.198) | ss_cold seed 1; 4 corners x 5 seeds | schematic, array drawn |
| 1, inl_raw: INL before calibration (printed beside) | none | 0.182 to 0.330 LSB | 4 corners x 5 seeds | schematic, array drawn |
| 2, dnl_cal: DNL after calibration | <= 0.5 LSB | 0.240 LSB (0.050 to 0.240) | ss_cold seed 1; 4 corners x 5 seeds | schematic, array drawn |
| 3, settle: full-scale settling of the differential output, alone and after 52 full-rate steps | <= 3 ns | 2.24 ns (0.84 to 2.24) | ss_cold, toggled; 4 corners | schematic, array drawn |
| 3, settle_drawn: full-scale settling of the differential output, from rest | <= 3 ns | 1.87 ns (0.88 to 1.87) | ss_cold; 4 corners | array extracted with resistance |
| 4, count_step: one count step | <= 0.25 % | 0.159 % (0.129 to 0.159) | ss_hot; 4 corners | schematic, array drawn |
| 4, cell_time: time to measure one cell | <= 2 us | 1.848 us (1.812 to 1.848) | ss_cold; 4 corners | schematic, array drawn |
| 4, count_step_fast | <= 0.25 % | 0.145 % | ff_hot at 1.08 V | schematic, array drawn |
| 4, cell_time_slow | <= 2 us | 1.848 us | ss_cold at 1.32 V | schematic, array drawn |
| 7, supply: converting at full-scale code | <= 10 mA | 5.25 mA (4.37 transistors, 0.88 logic, estimate) | tt | schematic, array drawn, logic after global routing |
| 5, cal_gain: median INL after over before, 200 draws | <= 0.6 | 0.536 (0.523 to 0.536) | tt; 4 corners | model |
| 6, sfdr: after calibration, worst of 20 draws | >= 50 dBc | 65.5 dBc (65.5 to 67.2) | ss_cold; 4 corners | model |
| model_fit: model against the transistors' INL | <= 0.15 LSB | 0.025 LSB (0.014 to 0.025) | ff_hot seed 5; 4 corners x 5 seeds | model and schematic |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus | RTL |
| logic_bench: failed checks around the model | 0 | 0 | Icarus | RTL and model |
| flow_routed, flow_setup, flow_hold: stock flow, slow and fast, 5 % derate | 0, >= 0, >= 0 | 0, 0 ns (latches borrowing), +0.026 ns | slow, fast | routed logic |

The project's own rows in the same run:

| row | limit | figure: worst | where |
|---|---|---|---|
| array_carry: mean DNL of the seven carries, drawn array, no mismatch | <= 0.01 LSB | 0.0004 LSB (0.0002 to 0.0004) | ss_cold; 4 corners, resistance |
| mux_drop: mux drop at a half cell's current | <= 50 mV | 39 mV | ss_cold |
| diode_vsg: ring input diode | <= 0.58 V | 0.573 V | ss_cold |
| cell_source: the measured cell's unit drains | <= 0.30 V | 0.245 V | ss_cold |
| cascode_room: the measured cell's cd - s | >= 0.1 V | 0.169 V | ss_hot |
| ring_wait: probe start after the mux and ring have settled | >= 0 ns | 69 ns | ff_hot |
| count_pair: cell 1's count less the count its operating current predicts, at one M | <= 0.1 count | 0.071 count (0.002 to 0.071) | ss_hot; 5 seeds |
| cal_partial_m, cnt_b2b, cal_resort, cnt_m_on_start, cnt_idle_write, gate_off, done_order, start_held, tie_order, logic_reset_values: logic cases | 0 | 0 | Icarus |
| logic_flip_flops: the calibration logic's flip-flops after synthesis | <= 1,000 | 685 (and 546 latches, 48 clock gates) | stock flow |
| logic_area: the calibration logic's cell area after synthesis | <= 100,000 um^2 | 110,100 um^2 as printed (110,107 in the synthesis report), missed (pending) | stock flow |

The planted faults were each caught: `fault_circuit` (mux switches at minimum length) by row `mux_drop`,
`fault_logic` (stage 1 keys a count with its cell index not inverted, so the higher of two equal cells
ranks first) by row `tie_order`, `fault_circuit_model` (a binary cell's cascode gate on VBN) by row `cal_gain`, and
`fault_layout` (a unit's drain on the wrong cell) by LVS.

## CI time

The run of 0ec21f0 took 70 minutes 38 seconds on this machine's 8 cores and 456 CPU-minutes (user plus
system, from `time`): within the machine's 120 minutes, but over the 60-minute bound and the 400
CPU-minute bound, and far from the aim of 30 minutes and 250 CPU-minutes; on the 2 cores that this kind of
machine is specified at it would take about 228 minutes. It stays open in `signoff/pending` (`ci_time`).
The benches' cuts (the plan's T4: `doc/cpu_inl.rst`, `doc/cpu_top.rst`, `doc/cpu_settle.rst`, each
measured before and after) took about 45 % off inl, 60 % off top and a third off the settling decks, but
the lean logic gave back much of it: its latch files route slower (the flow took 115 CPU-minutes at 45 %
utilisation; 65 at the 35 % taken, `doc/failures.rst`), and the model bench's 200 draws in Icarus take
about four minutes a corner, so the run ends with the fault aimed at `cal_gain` rerunning that bench at
the four corners, 12 minutes after the flow. signoff starts the benches in the order of the
specification's rows, so the flow started at minute 38. A second run, of d4c8429, gave the drawn array's
configuration a lower priority (nice 10): 68 minutes and 484 CPU-minutes, with each of its settling runs
taking an hour against a 90-minute time-out, so that change was taken back.

signoff reports no CPU time a run, so the table shares out each configuration's measured CPU time in
proportion to its single-thread runs' wall times, except for the flow, which prints its own.

| configuration | bench | runs | CPU-minutes |
|---|---|---|---|
| bucket_pair | inl | 20 | 134 |
| bucket_pair | flow (the stock flow on every core, from minute 38 to 58; its own count) | 1 | 65 |
| bucket_pair | top | 4 | 37 |
| bucket_pair | settle | 4 | 34 |
| bucket_pair | count_pair | 5 | 31 |
| bucket_pair | osc | 6 | 30 |
| bucket_pair | model | 4 | 25 |
| bucket_pair | faults (circuit: osc at ss_cold; logic; circuit against the model: model at 4 corners) | 1 + 1 + 4 | 24 |
| bucket_pair | supply (transistor deck and its own run of the flow to global routing) | 1 | 10 |
| bucket_pair | logic, logic_cases | 2 | under 1 |
| unit_array | settle (single step, resistive array) | 4 | 65 |
| unit_array | array, DRC, LVS, extraction, fault | 4 + 4 | 2 |
| | build and tests | | under 1 |

## Use

The main job, the whole DAC on transistors with the logic in Icarus through d_cosim at the typical corner
(12 counts written through the count port, cells 0 and 1 measured, sorted, LUT written, 64-code ramp). It
prints the run's progress every 30 s and its time at the end, about 7 CPU-minutes:

    make top

The tests (measurements, the 3S-CS reference, the logic in Icarus, the generators and the strap model):

    make test

Each target installs the Python packages it uses (`requirements.txt`) and builds what it needs. `make build`
compiles the logic, writes the generated files' copies and draws the array; `make inl`, `make settle`,
`make osc`, `make supply`, `make logic`, `make logic_cases` and `make array` run one bench at the typical
corner, `make model` the model's bench, `make flow` the stock flow (about 60 CPU-minutes, on every core),
`make count_pair` its bench at ss_hot over five seeds, and `make crossings` the blocks' shortest benches at
the crossings of the specification's ranges (`doc/crossings.rst`). `.ci/run` installs what the project uses, builds, runs `make test` and then
`signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, its sign-off tool, installed on the machine, and the IHP SG13G2 kit under
`$PDK_ROOT`; also ngspice with its d_cosim Icarus interface, Icarus Verilog, Yosys with read_slang, Magic,
Netgen, KLayout, OpenROAD with the ORFS flow under `$FLOW_HOME`, and python3 with numpy, pytest, matplotlib
and the klayout module. `signoff run
signoff/bucket_pair.toml` judges the specification's rows at the locked corners, and `signoff run
signoff/unit_array.toml` judges the drawn array (DRC, LVS, extraction, settle_drawn). The last line of each
is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`, which holds every row not met yet and every part not built yet.

## Files

`ip/` circuits (one leaf a file; `ip/dac_core.spice` instantiates them; `ip/gen_unit_array.py` writes the
array's netlist and holds its placement and geometry), `layout/` the array's layout script, `rtl/` logic,
`model/` the real-number model and its testbenches, `flow/` the ORFS configuration, SDC and flow script,
`benches/` decks and command benches, `measure/` the Python that turns waveforms and sweeps into figures,
`tests/` its tests (inputs in `tests/cases/`, planted faults in `tests/faults/`), `signoff/` the
configurations, the locked limits and the pending list, `doc/` the datasheet with its design notes and
plots, the design review, the design failures, the logic notes and the crossings.
