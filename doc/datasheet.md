# NAMRA 16 x 16 two-port SRAM macro

NAMRA is a 256-bit SRAM hard macro on SKY130 for 1.35 to 1.65 V (1.5 V nominal) and 0 to 70 C. Each cycle it writes one 16-bit word through its write port and reads another word through its read port. The array uses the single-bit-line simultaneous read-and-write 6T cell. The source of the write-side pull-down MN3 sits on the write word line (WWL), so each column needs one write bit line (WBL) and one read bit line (RBL).

A write raises the addressed WWL for a pulse whose length the 3-bit TRIM input sets. The pulse comes from a current-starved delay whose starving gates sit at the output of a replica of the cell's write-1 path, so the pulse lengthens where a cell writes a 1 more slowly. Each part is trimmed once at 1.5 V and 27 C. A read raises the addressed read word line (RWL), a cell holding 1 discharges its precharged RBL, and a skewed inverter senses it. Output flip-flops load Q at the falling clock edge of a cycle with RE set, so Q holds the last word read through cycles without a read.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted layout. "Extracted array" means the array that Magic extracts from the drawn layout, reduced by namra/extraction.py (every coupling between lines, between n1 and n2 of a cell and between a cell node and its own word lines kept, every other coupling put to ground on both sides, every net's capacitance kept), under the transistor periphery. The periphery is simulated from its schematics with junction areas. Unless a row says otherwise, a figure comes from the last clean-clone CI run ("CI run": commit 154222d, `.ci/run` with an empty HOME on 2 cores, `taskset -c 0,1`, which runs `signoff run` on namra and then on the array's configuration; every figure below is the same as in the CI run of commit 66c3a98 except the leakage in its fifth digit, the CLK to RWL delay in its third and the setup and hold at ss and ff) or, for the input timing at tt, fs and sf, from `signoff sim signoff/namra.toml latch_timing --corner CORNER` runs at commit 66c3a98.

## Corners

| Corner | Process | Supply | Temperature | Purpose |
|---|---|---|---|---|
| tt | typical | 1.5 V | 27 C | nominal |
| ss | slow n, slow p | 1.35 V | 70 C | slowest read |
| ff | fast n, fast p | 1.65 V | 70 C | leakage, hold |
| fs | slow n, fast p | 1.35 V | 0 C | slowest write 1 |
| sf | fast n, slow p | 1.35 V | 70 C | read disturb, write-0 margin |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | Inputs are captured at the rising edge, Q changes after the falling edge |
| WE | input | 1 | Write enable |
| WA | input | 4 | Write row address |
| WD | input | 16 | Write data |
| RE | input | 1 | Read enable |
| RA | input | 4 | Read row address |
| TRIM | input | 3 | Write-pulse code from the part's trim, 0 gives the shortest pulse |
| Q | output | 16 | Read data, held until the next read |
| VDD, VSS | supply | | 1.35 to 1.65 V |

Reading and writing the same row in one cycle is outside the specification, and Q is then undefined. The march deck of each corner ends with two such cycles, 0x5555 over 0xAAAA and 0x8000 over 0x0000 (extracted array, CI run). At every corner both writes complete and the other rows keep their data. The read has already discharged RBL through the cell, so a cell written from 1 to 0 must also lift RBL through MN2; with the previous write pulse the 0.56 ns pulse at ff ended before n2 passed the trip, and today's trimmed code-3 pulse of 0.73 ns there lets it pass.

## Timing

The macro runs on a 20 ns clock, high for 15 ns and low for 5 ns. The write pulse ends with the falling clock at the latest, and during the low phase the RBLs are precharged and every word line is low. Setup and hold are taken at CLK 50% with the inputs driven through kit buffers (latch_timing). Read access runs from the RWL at 50% to the sense output at 50%, on the slowest read of 1 (the far row and column).

| Figure | tt | ss | ff | fs | sf | Source |
|---|---|---|---|---|---|---|
| Setup, read inputs (ns) | -0.006 | 0.021 | -0.026 | 0.016 | -0.016 | latch_timing, schematic |
| Setup, write inputs (ns) | -0.014 | 0.014 | -0.026 | 0.008 | -0.026 | latch_timing, schematic |
| Hold, read inputs (ns) | 0.105 | 0.149 | 0.081 | 0.129 | 0.140 | latch_timing, schematic |
| Hold, write inputs (ns) | 0.130 | 0.193 | 0.093 | 0.165 | 0.166 | latch_timing, schematic |
| CLK to far-end RWL 50% (ns) | 0.657 | 1.016 | 0.465 | 0.901 | 0.851 | model bench read path run (the macro's clock block, read decoder and read columns), schematic, CI run of 424019b |
| CLK to far-end WWL 50% (ns) | 0.98 | 1.52 | 0.69 | 1.32 | 1.25 | model bench write fit, row 15 cut from the extracted array |
| Read access (ns) | 0.421 | 0.745 | 0.256 | 0.678 | 0.449 | model bench, extracted array |
| Clock high, needed by a read (ns) | 1.318 | 2.163 | 0.859 | 1.880 | 1.580 | model bench, extracted array, CI run of 424019b |
| CLK to Q, Q rising, from the falling edge (ns) | 0.404 | 0.648 | 0.279 | 0.558 | 0.498 | model bench, extracted array, CI run of 424019b |
| RBL precharge to 95% of VDD (ns) | 0.89 | 0.96 | 0.87 | 0.88 | 1.00 | read_column, schematic |
| Clock high, needed by the trimmed write (ns) | 2.7 (code 3) | 7.3 (code 4) | 1.4 (code 3) | 16.3, cut (code 4) | 3.5 (code 3) | model bench write fit, row 15 cut from the extracted array |
| Shortest high phase (ns) | 2.7 | 7.3 | 1.4 | 15, cut | 3.5 | the larger of the two clock-high rows above |
| Shortest low phase (ns) | 0.89 | 0.96 | 0.87 | 0.88 | 1.00 | the larger of the precharge and CLK to Q above |
| Shortest period run | 20 | 20 | 20 | 20 | 20 | march, extracted array |

The setup and hold at ss and ff come from the CI run (commit 154222d, bisected to 7.8 ps), the others from single-bench runs at commit 66c3a98 (bisected to 1 ps). The WWL delay, the read access and the write's clock high come from the model bench of the CI run, and the rows that name commit 424019b from the model bench of that commit's CI run (the read access read the same in both). A negative setup means that an input may change up to that long after the clock edge and still be taken. Inputs should still change no earlier than the hold time after the rising edge, and the benches change them 1 ns after it.

One cycle that writes row 1 while it reads row 0, at tt, 1.5 V, 27 C with TRIM 5 (`python3 doc/plot_cycle.py` at commit 66c3a98, schematic array and periphery):

![One simultaneous read-and-write cycle at tt](cycle_tt.png)

The clock high time needed by a write is the WWL delay plus the trimmed pulse. Where it says cut, the pulse runs past the falling clock on its own delay and the clock ends it. At fs, 1.35 V, 0 C codes 4 to 7 run past the falling clock on their own delay (model bench write fit, fs), so the falling clock ends the code-4 pulse at 14.95 ns. That cut pulse is 1.70 times the shortest write of row 15 cut from the extracted array (8.80 ns, write_margin, fs), and row 15 of the whole extracted array gives 1.70 as well (write_margin, fs). The clock high time needed by a read runs from CLK at 50% to the fed-back node of the slowest output flip-flop's master at 50%, the point after which the master holds the word when CLK falls; it is CLK to RWL, the read access and the flip-flop's setup. Q changes after the falling edge, so CLK to Q runs from the falling CLK at 50% to the slowest rising Q at 50% (5 fF on each Q) and is the flip-flop's delay through the clock block. A Q that falls is slower and is not given. Both come from the model bench's transistor deck (a read of 0, then a read of 1 from the far row). The shortest phases in the table are composed from these measured figures; the march has run only the 15 ns high and 5 ns low phases. The low phase needs the RBL precharge, which is longer than CLK to Q at every corner. No clock shorter than 20 ns has been run through the march, so 20 ns is the shortest period that is shown to work at every corner.

## Write pulse and trim

The write pulse is a current-starved delay. Its starving devices (l = 1 um, MN1's length) take their gate from vrep, the output of a source follower of MN1's length from VDD, so they slow down where a cell's write 1 slows down. Code k switches the binary-weighted starving units off and binary-weighted delay capacitors on together, each capacitor through a transmission gate, so the delay goes as C(c + k) / I(a + 7 - k) and every code gives a pulse. The pulse starts from the clock through two inverters that copy the two after the starved node, so their delays cancel, and it ends with the falling clock at the latest. The trim procedure (namra/trim.py) fits the model from block runs at the part's process, 1.5 V and 27 C, steps TRIM up from 0, runs the full march pattern and the loaded words 0x8000 and 0x0001 written over stored 0s on the model in Icarus, and keeps the first passing code plus two, capped at 7. A trim in which no code passes, or in which code 0 passes, fails.

| Process | First passing code | Trimmed code | Run |
|---|---|---|---|
| tt | 1 | 3 | march, tt |
| ss | 2 | 4 | march, ss |
| ff | 1 | 3 | march, ff |
| fs | 2 | 4 | march, fs |
| sf | 1 | 3 | march, sf |

The pulse law on the generator's own delay (pulse_law bench: the generator, the write row decoder, a lumped WWL and 16 schematic cells, CLK high for 60 ns so no code is cut), at each corner's own supply and temperature (solid) and at its process, 1.5 V, 27 C (dashed). Every code pulses at every corner and trim point.

![Pulse law at each corner](pulse_law.png)

| Figure | Limit | tt | ss | ff | fs | sf | Source |
|---|---|---|---|---|---|---|---|
| Least P(k+2)/P(k), corner's supply and temperature | 1.35 | 1.46 | 1.51 | 1.67 | 1.78 | 1.53 | pulse_law (CI run) |
| Least P(k+2)/P(k), process at 1.5 V, 27 C | 1.35 | 1.46 | 1.45 | 1.50 | 1.53 | 1.65 | pulse_law (CI run) |
| Codes with a pulse, corner and trim point | 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 | pulse_law (CI run) |
| Tracking: pulse over the row's shortest write at the corner, over the same at its trim point, least over codes 2 to 7 not cut by the clock | 0.9 | 1.014 | 0.994 | 1.058 | 0.887 (codes 2 to 4, missed) | 0.924 | write_margin (CI run) |
| Trimmed pulse over the shortest pulse that writes all four transitions | 1.2 | 1.76 | 2.78 | 2.02 | 1.70 | 2.30 | write_margin at the trimmed code, narrowest of write_margin's five consecutive writes, row 15 cut from the extracted array (CI run) |
| Shortest write of the row, every word of write_margin (ns) | | 0.972 | 2.411 | 0.359 | 8.799 | 0.990 | write_margin, row 15 cut from the extracted array (CI run) |
| Shortest write, 0 to 1, lone cell (ns) | | 0.757 | 2.037 | 0.273 | 6.809 | 0.793 | model bench write fit, cut extracted row (CI run) |
| Shortest write, 0 to 1, far-end 1 of 0x8000 (ns) | | 0.985 | 2.433 | 0.339 | 8.814 | 0.989 | model bench write fit, cut extracted row (CI run) |
| Shortest write, 1 to 0 (ns) | | 0.299 | 0.481 | 0.260 | 0.450 | 0.352 | model bench write fit, cut extracted row (CI run) |

The tracking compares the pulse_law widths of each code at the corner and at its trim point with write_margin's shortest write at the corner and the trim fit's at the trim point (the largest of its lone, loaded and write-0 cases, which are the transitions of write_margin's words; at tt the two give 0.972 and 0.985 ns). At fs the row's shortest write grows 5.24 times from the trim point and the uncut pulses 4.65 to 4.68 times, so the tracking misses 0.9 there; the trimmed pulse at fs is cut by the clock and is 1.70 times the shortest write. The write fit reads each cell at the end of the cycle, where write_margin does, and its loaded write at fs (8.814 ns) agrees with write_margin's shortest write (8.799 ns). The model takes each code's width from the fit's own sweep, and the law P(k) = F + S / (a + 7 - k), which C(c + k) / I(a + 7 - k) is with F - S for F, is printed beside it with its worst error (1.89% at tt, trim bench).

The pulse shortens over consecutive cycles: each pulse lifts the replica bias a little, and on a 20 ns clock code 3 at tt falls from 2.13 to 1.58 ns over eight cycles (generator alone) and the trimmed pulse on the cut row from 2.18 to 1.70 ns over write_margin's five writes (clean-clone run of commit 48da95d). The figures above include it over write_margin's five writes only. Longer runs of back-to-back writes shorten the pulse further, most at ss. It stays open in `signoff/pending` (design failures).

The replica bias is always on and settles within 1% of its final level 98 ns after the supply ramp at tt, 229 ns at ss and 474 ns at fs (`python3 doc/wakeup.py tt fs ss` at commit 48da95d, schematic). The first write should therefore come at least 0.5 us after power-up. After a 1 us clock period or an idle cycle the pulse changes by 0.05% at tt, 1.05% at ss, 0.19% at ff, 7.82% at fs and 0.11% at sf (write_pulse_idle, schematic, CI run).

## Energy and leakage

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Energy per simultaneous read-and-write cycle, checkerboard | 8 pJ | 6.99 pJ | tt | energy, extracted array, trimmed code 3 (CI run) |
| Array standby leakage, clock stopped low | 1.5 uA | 0.030 uA | ff | leakage, extracted array (CI run) |
| Array standby leakage | | 0.0025, 0.0036, 0.0018, 0.019 uA | tt, ss, fs, sf | `signoff sim signoff/namra.toml leakage --corner CORNER` at commit 66c3a98, reduced extraction of the array |
| Whole macro standby current, clock stopped low | | 35.8 uA | ff | `python3 doc/standby.py ff` at commit 66c3a98, schematic |

The whole macro draws about a thousand times the array's standby current. The standby run puts each block on its own supply behind a 0 V source, and the split at ff, 1.65 V, 70 C is below. The write decoder draws most of it. Its 16 WWL drivers are sized for the loaded write 1 at fs (a 144 um output PMOS each), and how its current divides between the drivers' stages has not been measured. The write pulse generator's share is its always-on replica bias, whose sink draws current by design.

| Block | Standby current at ff |
|---|---|
| Write decoder | 25.22 uA |
| Write pulse generator | 5.86 uA |
| Read columns (16) | 1.97 uA |
| Clock and input latches | 1.05 uA |
| Read decoder | 1.03 uA |
| Write drivers (16) | 0.63 uA |
| Array | 0.02 uA |
| Whole macro | 35.77 uA |

## Read noise margin

The read noise margin is taken on one schematic cell with the RWL on and the RBL precharged, as the smaller lobe's largest square of the butterfly, over 100 fixed-seed mismatch samples.

| Corner | Worst | Best | Limit | Source |
|---|---|---|---|---|
| tt | 490 mV | 525 mV | 80 mV | rnm, 100 samples, schematic (CI run) |
| ss | 442 mV | 481 mV | 80 mV | rnm, 100 samples, schematic (CI run) |
| ff | 484 mV | 523 mV | 80 mV | rnm, 100 samples, schematic (CI run) |
| fs | 432 mV | 499 mV | 80 mV | rnm, 100 samples, schematic (CI run) |
| sf | 381 mV | 420 mV | 80 mV | rnm, 100 samples, schematic (CI run) |

The histogram is drawn by `doc/plot_datasheet.py` from the CI run's folders, which `doc/runs_layout.sh` lays out as it reads them.

![Read noise margin over mismatch](rnm.png)

## Crossings

Each block's shortest bench ran once at the crossings of the supply and temperature ranges (`make crossings` at commit 66c3a98, schematic, outside CI). Every row of these benches is met at every crossing, and all four transitions of the cell are written at each.

| Block and figure | ss, 1.35 V, 0 C | ff, 1.35 V, 70 C | ff, 1.65 V, 0 C | fs, 1.35 V, 70 C | sf, 1.35 V, 0 C |
|---|---|---|---|---|---|
| Cell, write-1 window (mV) | 184 | 287 | 396 | 174 | 300 |
| Cell, write-0 margin (mV) | 435 | 402 | 482 | 480 | 355 |
| Read column, read current (uA) | 63.8 | 110.6 | 192.7 | 62.0 | 113.1 |
| Read column, keeper over read current | 0.034 | 0.027 | 0.038 | 0.053 | 0.016 |
| Read column, precharge (ns) | 1.05 | 0.91 | 0.89 | 0.84 | 1.08 |
| Row decoder, WWL droop with 8 cells writing 0 (mV) | 12.8 | 12.1 | 22.6 | 9.6 | 16.8 |
| Row decoder, CLK to far-end RWL (ns) | 0.694 | 0.437 | 0.296 | 0.545 | 0.591 |
| Write pulse, change after idle (%) | 4.62 | 0.09 | 0.10 | 1.57 | 0.15 |
| Latches, input hold (ns) | 0.217 | 0.136 | 0.091 | 0.158 | 0.199 |

## Area

| Item | Value | Source |
|---|---|---|
| Cell, drawn | 3.670 x 5.850 um, 21.47 um2 | layout/namra_array.py |
| Array with its taps and supply straps, drawn | 5,752.5 um2, 22.47 um2 a bit | layout/namra_array.py |
| 8T two-port cell under the same rules, for comparison | 2.280 x 3.680 um, 8.39 um2 | layout/namra_ref8t.py |
| Periphery | not drawn | |

The cell misses the plan's 12 um2 by a factor of two, set by the wide MN1 and MN4 that the write 1 at fs needs. It is 2.56 times the 8T cell drawn beside it with minimum devices, against the plan's 0.6 at most. The 8T cell is an area reference only and has not been simulated.

## Model

model/namra_macro.sv is a real-number SystemVerilog model with the macro's ports. A write completes in a cell only if the pulse of code TRIM, cut at the falling clock, reaches that cell's shortest writing pulse. The pulse of each code is the far-end WWL width that the write fit's sweep measured for it, and a code that gave no pulse there gives none in the model. A 1 written over a 0 needs longer the more cells of the word are written 0, since their ratio currents droop the word line.

The read integrates the RBL discharge from VDD to the sense trip,

    dV/dt = -(I_read(V_RWL(t), V) - I_keeper(V)) / C_RBL,

with V_RWL(t) the far-end RWL edge, and adds the sense delay. The read access runs from the far-end RWL at 50% to the sense output at 50%. The clock-high time that a read needs is CLK to RWL, the access and the output flip-flop's setup, and Q follows the falling clock by CLK to Q. The model bench (namra/model_run.py) measures each quantity on a block run of its own at the corner (namra/read_fit.py), runs the model in Icarus, and compares it with a transistor deck of the whole macro on the extracted array at the same corner. No parameter is taken from a timing that it is compared with, or from one that contains it.

| Parameter | Quantity | Block run | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|---|---|
| RBL_CAP_FF | charge of the column from VDD to the trip over that swing, plus the extracted RBL wire (15.44 fF) | column: 16 cells with RWL low and the read column with the sense output held low, RBL ramped in 2 and 4 ns | 31.75 | 31.99 | 32.21 | 32.14 | 30.99 |
| READ_TABLE: I_read | MN2 and MN4 of a cell storing 1, over 11 RWL levels and the RBL in 10 mV steps; at RWL and RBL at VDD (uA) | dc: one cell, n1 forced to VDD | 115.9 | 59.8 | 177.0 | 64.7 | 105.8 |
| READ_TABLE: I_keeper | keeper with the sense output low, over RBL; at the trip (uA) | dc: read column with 16 cells | 5.19 | 2.86 | 8.85 | 3.56 | 2.71 |
| READ_TABLE: RWL edge | far-end RWL of row 15 at 18 levels from 1 to 99.5% of VDD; its 10 to 90% rise (ns) | read_path | 0.139 | 0.212 | 0.099 | 0.167 | 0.157 |
| SENSE_TRIP_V | sense inverter's output equal to its input (V) | dc: transfer curve | 0.830 | 0.762 | 1.067 | 0.755 | 0.729 |
| SENSE_DELAY_NS | RBL at the trip to the sense output at 50% | column: a read of 1 | 0.166 | 0.312 | 0.109 | 0.267 | 0.191 |
| FF_SETUP_NS | sense output at 50% to the master's fed-back node at 50% | column: a read of 1 | 0.225 | 0.399 | 0.135 | 0.345 | 0.271 |
| RWL_DELAY_NS | CLK at 50% to the far-end RWL at 50% | read_path: the macro's clock block, read decoder and 16 read columns from the CLK pin | 0.657 | 1.016 | 0.465 | 0.901 | 0.851 |
| CLK_TO_Q_NS | Q rising: falling CLK at 50% to the slowest rising Q at 50% | read_path | 0.407 | 0.633 | 0.279 | 0.551 | 0.491 |

All from the model bench in the CI run of commit 424019b. The read table of each corner is a file that the fit writes (format in the model's load_read_table); model/namra_read_tt.txt is the one of tt, which the model reads by default (`make model-table` writes it from the model bench at tt; the committed one is the same to the byte as the CI run's at tt). The read path run drives CLK through the macro decks' kit buffer, RE high and RA on row 15, every RBL held by a source and pulled low in the timed read; the write drivers' data latches on CKWD are left out (0.3% on CLK to RWL at tt, design failures). The RBL's coupling to its neighbours is counted to ground, which fits a 1 read beside columns that stay high; the transistor deck reads 0xFFFF, so every RBL falls together.

| Corner | Read access, model | Transistors | Error | Limit | Clock high of a read, model | Transistors | CLK to Q, Q rising, model | CLK to Q, Q rising, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 0.419 ns | 0.421 ns | 0.46% | 15% | 1.301 ns | 1.318 ns | 0.407 ns | 0.404 ns |
| ss | 0.743 ns | 0.745 ns | 0.22% | 15% | 2.158 ns | 2.163 ns | 0.633 ns | 0.648 ns |
| ff | 0.253 ns | 0.256 ns | 1.22% | 15% | 0.854 ns | 0.859 ns | 0.279 ns | 0.279 ns |
| fs | 0.674 ns | 0.678 ns | 0.64% | 15% | 1.920 ns | 1.880 ns | 0.551 ns | 0.558 ns |
| sf | 0.447 ns | 0.449 ns | 0.45% | 15% | 1.568 ns | 1.580 ns | 0.491 ns | 0.498 ns |

The transistor figures come from a short deck of the model bench (one read of 0 and one of 1 from the far row, 47 ns, at a 100 ps largest step, which reads 0.6% slower at tt than a 20 ps step), the macro on the extracted array; its read access is the same as the read_access bench's at ss (0.745 ns). The transistors' clock high of a read is CLK at 50% to the slowest column's master fed-back node at 50%.

![Read access over the corners](read_access.png)

The read access plot is drawn by `python3 doc/plot_datasheet.py` from the CI run of commit 424019b.


## Self-test engine

rtl/namra_bist.sv is a synthesisable March C- engine that the tester starts. It drives both ports of the macro in the simultaneous two-port form, in which the read row never equals the write row, and reports done, pass and the first failing address and bit (doc/bist.md). Its Icarus bench runs it around the model and around a memory with one stuck cell that the bench holds, and a reset test counts the outputs that are X or Z after a synchronous reset.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Failed checks of the self-checking bench | 0 | 0 | bist, model in Icarus |
| Outputs X or Z after reset | 0 | 0 | bist, Icarus |
| Worst setup slack, ss 1.35 V -40 C and ff 1.65 V -40 C, 5% derate | 0 ns | 3.05 ns | bist_flow, OpenROAD-flow-scripts on sky130hd |
| Worst hold slack, same corners | 0 ns | 0.130 ns | bist_flow |
| Routing violations | 0 | 0 | bist_flow |
