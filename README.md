# NAMRA

NAMRA is a 16-word by 16-bit two-port SRAM hard macro on SKY130 for a wearable biosignal chip. In every cycle it writes one row through its write port while it reads another row through its read port, from 1.35 to 1.65 V (1.5 V nominal) and 0 to 70 C. The array uses the single-bit-line simultaneous read-and-write 6T cell: the source of the write-side pull-down MN3 sits on the write word line, so one write bit line (WBL) and one read bit line (RBL) per column replace the three bit lines of a two-port 8T cell. Everything else is plain static CMOS on nfet_01v8 and pfet_01v8.

```
        WE WA[3:0]                               RE RA[3:0]
            |                                        |
      input latches                            input latches
            |                                        |
   write predecoder, row decoder          read predecoder, row decoder
   and WWL drivers                        and RWL drivers
            | WWL[15:0]                              | RWL[15:0]
CLK --+--> write pulse generator <-- TRIM[2:0]       |
      |     (clock gate, starved delay, replica bias)|
      |   +------------------------------------------+----+
WD ---+-> | WBL drivers -> 16 x 16 SBLSRWA array -> RBL   | -> precharge, sense, keeper -> output flip-flops -> Q[15:0]
          +-----------------------------------------------+

  tester --> march self-test engine (rtl/namra_bist.sv) --> WE WA WD RE RA, checks Q
  block runs --> fit --> real-number model (model/namra_macro.sv) --> trim procedure --> TRIM[2:0]
```

The input latches are transparent while their own clocks are low. Each latch group (read address, write address, write data) has its own clock gate, which closes from the first stage of the clock input and opens only after the delayed clock, and on the write side the write pulse, has fallen. The write pulse is a current-starved delay whose starving gates sit at the output of a replica of the write-1 path, so the pulse lengthens where a cell's write 1 slows down. The output flip-flops capture only in cycles with RE set, so Q holds the last data read through a cycle without a read.

## Cell and array

| Device | Role | W/L (um) |
|---|---|---|
| MN1 | write access, WBL to n1, gate WWL | 2.4/1 |
| MN3 | n1 pull-down, source on WWL, gate n2 | 0.42/1 |
| MP1 | n1 pull-up, gate n2 | 0.42/0.3 |
| MN4 | n2 pull-down, gate n1, two fingers | 2 x 2.4/0.15 |
| MP2 | n2 pull-up, gate n1 | 0.42/0.5 |
| MN2 | read access, RBL to n2, gate RWL | 0.42/0.15 |

MN1 is wide because the write 1 at the write corner (fs, 1.35 V, 0 C) is set by how fast n1 nears its ceiling while MN4 works near threshold. The cell netlist gives MN4 as the two fingers that are drawn, because the kit's models are binned by finger width and a 1.2 um finger carries about half the current per um of a 2.4 um one near threshold. MP1 is short because its gate is the largest load on n2 and it lifts n1 once n2 starts to fall, and MP2 is 0.5 um long so that n2 rises in a write 0 at ff before WWL falls. The layout script reads every size, and MN4's finger count, from the cell netlist. The gdstk script `layout/namra_array.py` draws the cell and the 16 x 16 array, with mirrored neighbours sharing MN3's source (WWL) on one side and MN4's source (VSS) on the other, a p tap and an n tap row on the cell edges, and word lines in met3 and bit lines in met2.

| Figure | Value |
|---|---|
| Cell, drawn | 3.670 x 5.850 um, 21.47 um2 a bit |
| Array with its supply straps | 5,752.5 um2, 22.47 um2 a bit |
| Load on one RBL, 16 cells and wire, extracted | 20.1 to 21.2 fF over tt, ss and ff (limit 30 fF, own) |

The plan's cell area of 12 um2 is missed by a factor of two. For the comparison with an 8T two-port cell, `layout/namra_ref8t.py` draws one under the same rules and drawing style, with eight 0.42/0.15 devices (`spice/namra_ref8t.sp`), at 2.280 x 3.680 um, 8.39 um2 a bit. The NAMRA cell is 2.56 times that, against the plan's 0.6 at most, so both area targets stay open in `signoff/pending`. Magic DRC and netgen LVS pass on the array and on a 2 x 2 tile of the 8T cell, and the planted layout fault (MN2's source contact left out) is caught by LVS (`signoff run signoff/namra_array.toml`).

![Lower left 2 x 2 cells of the drawn array](doc/array.png)

## Clock

The clock period is 20 ns (50 MHz). CLK is high for 15 ns and low for 5 ns. Inputs are captured at the rising edge and must change no earlier than the hold time after it. The write pulse ends with the falling clock at the latest. At fs, 1.35 V, 0 C codes 4 to 7 would run past the falling clock on their own delay, so the clock cuts the trimmed code-6 pulse at 14.4 ns, which is 1.59 times the shortest write of row 15 cut from the extracted array, 9.06 ns (write_margin, fs, CI). The low phase holds the RBL precharge (0.96 ns at ss) and the output flip-flops.

| Input timing, inputs through kit buffers | ss (1.35 V, 70 C) | ff (1.65 V, 70 C) |
|---|---|---|
| Hold after CLK 50%, read inputs | 0.148 ns | 0.078 ns |
| Hold after CLK 50%, write inputs | 0.192 ns | 0.094 ns |
| Setup before CLK 50%, read inputs | 0.017 ns | -0.026 ns |
| Setup before CLK 50%, write inputs | 0.007 ns | -0.031 ns |

(latch_timing, ss and ff)

## Results

"CI" in the table below means the clean-clone CI run of commit a7141d3 (`.ci/run` in a fresh clone with an empty HOME, which runs `signoff run signoff/namra.toml`), read from its bench logs and values. It passed in 5,972 s on 8 cores, ending `SIGNOFF OPEN` for namra, with loaded_write_fs its only failing row, and `SIGNOFF PASS` for namra_array. The other figures come from `signoff sim signoff/namra.toml BENCH --corner CORNER` at commit c5a24b8 (latch_timing at tt, fs and sf at c0fa2c8), with the previous cell sizes; the input timing does not depend on the cell. The macro benches simulate the transistor periphery from its schematics with junction areas over the array that Magic extracts from the drawn layout with its capacitance. Every bench that rests on the trimmed code (march, write_margin, write_mismatch, energy) first runs the trim at its corner's process, 1.5 V and 27 C. Rows that are not met, and parts not built, are listed in `signoff/pending`.

| Figure | Limit | Corner | Value | Netlist | Run |
|---|---|---|---|---|---|
| Bit errors on the full pattern, 1,024 bits, trimmed code | 0 | tt, ss, ff, fs, sf | 0 at each | extracted array | march, CI |
| Highest unaddressed word line during the march | 200 mV (own) | tt, ss, ff, fs, sf | 43.4, 38.7, 62.4, 35.4, 37.0 mV | extracted array | march, CI |
| Read access, RWL 50% to sense output 50% | 5 ns (stretch 3.5 ns) | ss | 0.737 ns | extracted array | read_access, CI |
| Energy per simultaneous read-and-write cycle, trimmed code 5 | 8 pJ (stretch 4 pJ) | tt | 7.07 pJ (stretch missed) | extracted array | energy, CI |
| Trimmed pulse over the shortest pulse that writes all four transitions | 1.2 | tt, ss, ff, fs, sf | 2.16, 2.34, 1.60, 1.59, 4.15 (codes 5, 5, 5, 6, 6) | row 15 cut from the extracted array | write_margin, CI |
| Model read access against the transistors | 15% | tt, ss, ff, fs, sf | 1.80, 1.54, 2.33, 1.70, 2.35% | model against extracted array | model, CI |
| Self-test engine, failed checks and unknown outputs after reset | 0, 0 | | 0, 0 | model in Icarus | bist, CI |
| Self-test engine after the stock flow, setup and hold slack, routing violations | 0 ns, 0 ns, 0 | slow and fast Liberty | 3.05 ns, 0.130 ns, 0 | sky130hd | bist_flow, CI |
| Cells of a row left unwritten, 16 mismatch samples, each trimmed | 0 (own) | fs | 0 of 256 | row 15 cut from the extracted array | write_mismatch, CI |
| Trimmed pulse over the shortest write, whole extracted array (stretch, own) | 1.2 | fs | 1.59 (shortest write 9.05 ns against 9.06 ns on the cut row) | extracted array | write_margin_extracted, CI |
| Cells wrong after writes into the row being read | 0 (own) | fs, sf | 0, 0 | extracted array | same_row, CI |
| Bits of Q changed through a cycle with RE low | 0 (own) | tt, ss, ff | 0, 0, 0 | extracted array | q_hold, CI |
| Loaded write over lone write, far-end 1 of 0x8000 | 1.10 (own) | fs | 1.28 (open) | schematic row | write_loading, CI |
| Input hold | 0.5 ns (own) | tt, ss, ff, fs, sf | 0.130, 0.192, 0.094, 0.166, 0.166 ns | schematic | latch_timing |
| Read noise margin, worst of 100 mismatch samples | 80 mV | sf, ss | 381, 442 mV | schematic | rnm, CI |
| Array standby leakage | 1.5 uA | ff | 0.030 uA | schematic | leakage, CI |
| Write-1 window, n1 ceiling minus MN4/MP2 trip | 60 mV (own) | fs | 126 mV | schematic | write_window, CI |
| Write-0 margin | 100 mV (own) | sf, ff | 356, 462 mV | schematic | write_window, CI |
| Read current, MN2 and MN4 | 15 uA (own) | ss | 59.8 uA | schematic | read_column, CI |
| WWL far-end droop, 8 cells writing 0 | 30 mV (own) | fs | 11.4 mV | schematic | row_decoder, CI |
| CLK to RWL 50% at the far end | 1.5 ns (own) | ss | 0.644 ns | schematic | row_decoder, ss |
| Pulse change after a 1 us period and an idle cycle | 10% (own) | tt, fs | 0.1%, 5.5% | schematic | write_pulse_idle, CI |
| Pulse law, least P(k+2)/P(k) | 1.35 (own) | tt | 1.52 | row 15 cut from the extracted array | trim_sweep, CI |

In the CI run's write_mismatch every one of the 256 cells of the cut row was written; the trim chose code 5 in 6 samples and code 6 in 10, and took 484 to 655 s of CPU in each. An earlier clean-clone run, of commit 3114ee4, had failed that bench on the trim's reading of a mismatch header and on the pulse law's fit (see the design failures).

The same macro benches on the schematic array (`--schematic`, commit c5a24b8, code 5) read 0.430 ns of read access at ss, 6.07 pJ a cycle at tt and a 3.1 mV glitch at tt. That array has junction areas but no wire load, so it is the optimistic one.

The ratio current of a cell writing 0 over a stored 0 is 29.3 uA at tt (write_window, tt) against the plan's 20 uA. A weaker MN3 would bring it down, but it also slows every write 1 (see the design failures), so it stays open.

### Trim

The trim procedure (`namra/trim.py`) fits the model at the part's process, 1.5 V and 27 C from block runs (its write side on row 15 cut from the extracted array), steps TRIM up from 0, runs the full march pattern and the loaded words 0x8000 and 0x0001 written over stored 0s on the model in Icarus, and keeps the first passing code plus two, capped at 7. In the CI run it chose these codes (march bench of each corner):

| Process | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| First passing code at 1.5 V, 27 C | 3 | 3 | 3 | 4 | 4 |
| Trimmed code | 5 | 5 | 5 | 6 | 6 |

One trim took 468 to 595 s of CPU in the CI run, nearly all of it the write fit's row decks. A cut row deck takes about twice the time of a row of 16 schematic cells, for its 240 other MN1 and 8,580 capacitors.

### Model

`model/namra_macro.sv` is a real-number SystemVerilog model with the macro's ports. The model bench fits it at each corner from block runs (the read column with its extracted RBL wire, the row decoder, the write pulse generator's sweep of codes 0 to 7 and the shortest writes of row 15 cut from the extracted array), runs it in Icarus, and compares its read access with the whole transistor macro on the extracted array at the same corner (CI run):

| Corner | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| Model read access (ns) | 0.408 | 0.726 | 0.249 | 0.662 | 0.439 |
| Transistors, extracted array (ns) | 0.416 | 0.737 | 0.255 | 0.673 | 0.449 |
| Error (limit 15%) | 1.80% | 1.54% | 2.33% | 1.70% | 2.35% |

The read current comes from the column block's own discharge, since the DC integral counted the sense inverter's Miller peak as RBL load and read 19% slow at sf (see the design failures).

### Self-test engine

`rtl/namra_bist.sv` runs March C- in its two-port form, 96 cycles in which the read row never equals the write row, started by the tester and reporting done, pass and the first failing address and bit (doc/bist.md). Its Icarus bench runs it around the model and around a memory with one stuck cell that the bench holds. The stock OpenROAD flow on sky130hd times it at ss, 1.35 V, -40 C and ff, 1.65 V, -40 C with a 5% derate.

### Pulse law

The trim sweep at tt, 1.5 V, 27 C gives these far-end WWL widths on row 15 cut from the extracted array (trim_sweep, CI):

| TRIM | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| P (ns) | 0.54 | 0.66 | 0.82 | 1.01 | 1.52 | 2.13 | 3.89 | 13.37 |

The shortest pulse that writes row 15 cut from the extracted array (every word of write_margin) is 0.98 ns, and the first code that writes the row is 3, as the trim also finds on the model. At fs, 1.35 V, 0 C the clock cuts the trimmed pulse, so its ratio to the shortest write there does not follow the trim, and its tracking from the trim point is open in `signoff/pending`.

### Crossings

Each block's shortest bench ran once at the crossings of the ranges (`make crossings` at commit c5a24b8, outside CI):

| Block and figure | ss, 1.35 V, 0 C | ff, 1.35 V, 70 C | ff, 1.65 V, 0 C | fs, 1.35 V, 70 C | sf, 1.35 V, 0 C |
|---|---|---|---|---|---|
| Cell, write-1 window (mV) | 223 | 339 | 458 | 230 | 330 |
| Cell, write-0 margin (mV) | 392 | 344 | 416 | 418 | 319 |
| Read column, read current (uA) | 64.6 | 111.8 | 195.8 | 62.9 | 114.6 |
| Read column, precharge (ns) | 1.05 | 0.91 | 0.89 | 0.84 | 1.08 |
| Row decoder, WWL droop with 8 cells writing 0 (mV) | 12.4 | 12.1 | 22.6 | 9.5 | 16.3 |
| Row decoder, CLK to RWL (ns) | 0.694 | 0.437 | 0.297 | 0.542 | 0.587 |
| Write pulse, change after idle (%) | 5.03 | 0.80 | 0.40 | 3.74 | 1.49 |
| Latches, input hold (ns) | 0.216 | 0.136 | 0.091 | 0.158 | 0.199 |

Every row of these benches is met at every crossing, and all four transitions of the cell are written at each.

### Cost

The full pattern is 65 cycles of 20 ns, split into two decks that start from the expected contents by .ic and each compare all 256 cells at their end. The extracted array adds 8,324 capacitors and 1,024 transistor fingers to each macro deck, which makes the march's transient 1.8 times longer than on the schematic array (963 against 530 s of CPU at tt). The decks solve with KLU, which took the operating point of a macro deck with the extracted array from 378 s to 130 s of CPU against the default sparse solver, and each deck also spends 55 to 90 s expanding the kit's models. A macro deck holds about 3.7 GB, so the macro decks of a run share three machine-wide slots on this 23 GB machine.

| Macro bench, extracted array | Corner | Transient CPU, both decks of the march | Time points |
|---|---|---|---|
| march | tt, ss, ff, fs, sf | 963, 971, 914, 916, 905 s | 13,605, 13,109, 13,824, 13,150, 12,769 |
| read_access | ss | 271 s | 5,549 |
| energy | tt | 221 s | 3,462 |
| same_row | fs, sf | 89, 79 s | 1,374, 1,358 |
| q_hold | tt, ss, ff | 103, 105, 225 s | 2,081, 1,987, 2,123 |

The trim, the model bench and the self-test flow add to this. In the CI run of a7141d3 each trim took 468 to 655 s of CPU on row 15 cut from the extracted array, which every march, write_margin, write_margin_extracted and energy corner and each of the 16 write_mismatch samples pays, and each model bench corner adds a macro deck of about 250 to 265 s of transient CPU beside its fits. The whole run took 5,972 s on 8 cores and 37,090 s of CPU (user and system, every process it started), against 5,143 s and 26,826 s for commit 54807f0, whose write benches and trim ran on rows of schematic cells. The macro decks bound it: about 40 of them queue for the three slots, which are given first come first served, and every bench with a macro deck has 90 minutes for its run, as the march has.

Before the trim, the model and the engine were added, whole CI runs of commits 5fc52d0 and bf441b6 with the same circuits took 4,084 and 3,076 s on 8 cores (17,377 and 12,697 s of CPU). With them a run needs 37,090 s of CPU, so on 2 cores it cannot take less than about 309 minutes, beyond CI's limit of 120 minutes. Both the 30 minutes on 8 cores and the 90 minutes on 2 are missed and stay open in `signoff/pending`.

A simultaneous cycle at tt on the schematic array (`make plots`), writing 0x5555 into row 1 while row 0 (all ones) is read:

![Simultaneous read and write at tt](doc/cycle_tt.png)

## Use

The project needs the sign-off tool `signoff`, ngspice, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (under `$FLOW_HOME`, default `/opt/orfs/flow`), KLayout, Python 3 with pytest, matplotlib and gdstk, and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make march` | the whole macro's march at tt through `signoff sim`, about 15 minutes, reporting each deck as it starts and ends with its CPU time |
| `make test` | every test, the check of generated files, the drawn array, and `signoff run` on each configuration, then prints `signoff/pending` |

| Other targets | What it does |
|---|---|
| `make model` | the model bench at tt: fits the model from block runs, runs it in Icarus and compares its read access with the transistors |
| `make trim` | the trim procedure at tt, printing the code and the conditions used |
| `make bist` | the self-test engine's Icarus bench and reset test |
| `make flow` | the engine through the stock OpenROAD flow on sky130hd, printing slacks and routing violations |

`make sizing` regenerates the gm/ID and gate-delay tables in `sizing/tables/`, `make plots` redraws the cycle and array plots, and `make crossings` runs each block's shortest bench at the crossings of the ranges (all outside CI).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | Inputs are captured at the rising edge, Q changes after the falling edge |
| WE | input | 1 | Write enable |
| WA | input | 4 | Write row address |
| WD | input | 16 | Write data |
| RE | input | 1 | Read enable |
| RA | input | 4 | Read row address |
| TRIM | input | 3 | Write-pulse code, 0 gives the shortest pulse |
| Q | output | 16 | Read data, held until the next read |
| VDD, VSS | supply | | 1.5 V nominal |

Reading and writing the same row in one cycle is outside the specification. The write still completes and the other rows keep their data (same_row at fs and sf), and the read data is then undefined.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `namra_array.sp` is typed out by `namra_array.py` |
| `layout/` | the gdstk script that draws the cell and the array |
| `benches/` | ngspice decks; `read_access.sp`, `energy.sp`, `same_row.sp` and `q_hold.sp` are typed out by `namra/decks.py` and `benches/q_hold.py` |
| `namra/` | the cycle tables, deck writers, model fit, trim procedure, bench runners and every measurement in Python |
| `sizing/` | gm/ID and delay table generators and the tables they wrote |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | known-answer tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `model/` | the real-number SystemVerilog model of the macro |
| `rtl/` | the march self-test engine and its testbench |
| `flow/` | the engine's configuration and constraints for OpenROAD-flow-scripts |
| `doc/` | datasheet, design review, design failures, plot and datasheet run scripts |
