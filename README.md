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
```

The input latches are transparent while their own clocks are low. Each latch group (read address, write address, write data) has its own clock gate, which closes from the first stage of the clock input and opens only after the delayed clock, and on the write side the write pulse, has fallen. The write pulse is a current-starved delay whose starving gates sit at the output of a replica of the write-1 path, so the pulse lengthens where a cell's write 1 slows down. The output flip-flops capture only in cycles with RE set, so Q holds the last data read through a cycle without a read.

## Cell and array

| Device | Role | W/L (um) |
|---|---|---|
| MN1 | write access, WBL to n1, gate WWL | 2.4/1 |
| MN3 | n1 pull-down, source on WWL, gate n2 | 0.42/1 |
| MP1 | n1 pull-up, gate n2 | 0.42/1 |
| MN4 | n2 pull-down, gate n1, five fingers | 6/0.15 |
| MP2 | n2 pull-up, gate n1 | 0.42/1 |
| MN2 | read access, RBL to n2, gate RWL | 0.42/0.15 |

MN1 is wide because the write 1 at the write corner (fs, 1.35 V, 0 C) is set by how fast n1 nears its ceiling while MN4 works near threshold. The gdstk script `layout/namra_array.py` draws the cell and the 16 x 16 array, with mirrored neighbours sharing MN3's source (WWL) on one side and MN4's source (VSS) on the other, a p tap and an n tap row on the cell edges, and word lines in met3 and bit lines in met2.

| Figure | Value |
|---|---|
| Cell, drawn | 4.285 x 5.850 um, 25.07 um2 a bit |
| Array with its supply straps | 6,679.5 um2, 26.09 um2 a bit |
| Load on one RBL, 16 cells and wire, extracted | 20.4 to 21.5 fF over tt, ss and ff (limit 30 fF, own) |

The plan's cell area of 12 um2 is missed by a factor of two, and the cell is not yet compared with an 8T cell drawn under the same rules (both open in `signoff/pending`). Magic DRC and netgen LVS pass on the array, and the planted layout fault (MN2's source contact left out) is caught by LVS (`signoff run signoff/namra_array.toml`).

![Lower left 2 x 2 cells of the drawn array](doc/array.png)

## Clock

The clock period is 20 ns (50 MHz). CLK is high for 15 ns and low for 5 ns. Inputs are captured at the rising edge and must change no earlier than the hold time after it. The write pulse ends with the falling clock at the latest. At fs, 1.35 V, 0 C the code-5 pulse would run 23.8 ns on its own delay (write_pulse_idle, fs), so the clock cuts it at 14.4 ns, which is 1.98 times the loaded row's shortest write of 7.28 ns (write_margin, fs). That passes the largest guard the trim can give, 0.9 P(k+2)/P(k-1) or about 1.56, by 27%. How much of that the array's wiring takes is not measured yet, because write_margin runs on schematic cells. The low phase holds the RBL precharge (0.96 ns at ss) and the output flip-flops.

| Input timing, inputs through kit buffers | ss (1.35 V, 70 C) | ff (1.65 V, 70 C) |
|---|---|---|
| Hold after CLK 50%, read inputs | 0.148 ns | 0.078 ns |
| Hold after CLK 50%, write inputs | 0.192 ns | 0.094 ns |
| Setup before CLK 50%, read inputs | 0.017 ns | -0.026 ns |
| Setup before CLK 50%, write inputs | 0.007 ns | -0.031 ns |

(latch_timing, ss and ff)

## Results

The macro benches simulate the transistor periphery (schematics with junction areas) over the array that Magic extracts from the drawn layout with its capacitance, and they use the fixed TRIM code 5, since the trim procedure is not built yet. The cell and row benches use schematic cells. Every figure below comes from `signoff sim signoff/namra.toml BENCH --corner CORNER`, run one bench at one corner from the project root at commit c5a24b8, with `--schematic` for the schematic column. Rows that are not met, and parts not built, are listed in `signoff/pending`.

| Figure | Limit | Corner | Schematic | Extracted array | Run |
|---|---|---|---|---|---|
| Bit errors on the full pattern, 1,024 bits | 0 | tt | 0 | 0 | march, tt |
| Bit errors on the full pattern | 0 | ss, ff, fs, sf | not run | 0 at each | march |
| Highest unaddressed word line during the march | 200 mV (own) | tt, ss, ff, fs, sf | 3.1 mV at tt | 47.7, 43.4, 65.3, 39.8, 40.3 mV | march |
| Read access, RWL 50% to sense output 50% | 5 ns (stretch 3.5 ns) | ss | 0.430 ns | 0.746 ns | read_access, ss |
| Energy per simultaneous read-and-write cycle | 8 pJ (stretch 4 pJ) | tt | 6.07 pJ (stretch missed) | 7.01 pJ (stretch missed) | energy, tt |
| Cells wrong after writes into the row being read | 0 (own) | fs, sf | not run | 0, 0 | same_row |
| Bits of Q changed through a cycle with RE low | 0 (own) | tt, ss, ff | not run | 0, 0, 0 | q_hold |
| Write pulse at code 5 over the shortest writing pulse | 1.2 | tt, ss, ff, fs, sf | 2.52, 2.54, 1.87, 1.98, 2.68 | not run (open) | write_margin |
| Cells of a row left unwritten, 16 mismatch samples | 0 (own) | fs | 0 of 256 | not run | write_mismatch, fs |
| Loaded write over lone write, far-end 1 of 0x8000 | 1.10 (own) | fs | 1.30 (open) | not run | write_loading, fs |
| Input hold | 0.5 ns (own) | ss, ff | 0.192, 0.094 ns | not run | latch_timing |
| Read noise margin, worst of 100 mismatch samples | 80 mV | sf, ss | 356, 416 mV | not run | rnm |
| Array standby leakage | 1.5 uA | ff | 0.032 uA | not run | leakage, ff |
| Write-1 window, n1 ceiling minus MN4/MP2 trip | 60 mV (own) | fs | 175 mV | not run | write_window, fs |
| Write-0 margin | 100 mV (own) | sf, ff | 311, 395 mV | not run | write_window |
| Read current, MN2 and MN4 | 15 uA (own) | ss | 60.6 uA | not run | read_column, ss |
| WWL far-end droop, 8 cells writing 0 | 30 mV (own) | fs | 11.2 mV | not run | row_decoder, fs |
| CLK to RWL 50% at the far end | 1.5 ns (own) | ss | 0.644 ns | not run | row_decoder, ss |
| Pulse change after a 1 us period and an idle cycle | 10% (own) | tt, fs | 0.5%, 5.6% | not run | write_pulse_idle |
| Pulse law, least P(k+2)/P(k) | 1.35 (own) | tt | 1.52 | not run | trim_sweep, tt |
| Model read access error | 15% | every | not built | not built | |

The schematic column is the same macro bench run with `--schematic`. Its array has junction areas but no wire load, because the macro's estimated wire loads were dropped when the extracted array took their place, so that column is the optimistic one. The extracted wiring slows the read access at ss from 0.430 to 0.746 ns and adds 0.94 pJ a cycle at tt, and its coupling raises the highest unaddressed word line at tt from 3.1 to 47.7 mV.

The ratio current of a cell writing 0 over a stored 0 is 29.3 uA at tt (write_window, tt) against the plan's 20 uA. A weaker MN3 would bring it down, but it also slows every write 1 (see the design failures), so it stays open.

### Pulse law

The trim sweep at tt, 1.5 V, 27 C gives these far-end WWL widths (trim_sweep, tt):

| TRIM | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| P (ns) | 0.54 | 0.66 | 0.82 | 1.01 | 1.52 | 2.13 | 3.89 | 13.37 |

The shortest pulse that writes the row (0x0F0F over 0x00FF, then the single 1 of 0x8000 at the far end) is 0.85 ns, and the first code that writes the row is 3, so the benches use code 5. At fs the trimmed pulse over the shortest write is 1.98 at 1.35 V, 0 C against 2.44 at the trim point (fs, 1.5 V, 27 C), a tracking of 0.81 against the plan's 0.9, because the clock cuts the pulse there (write_margin, open in `signoff/pending`).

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

The last whole CI run (`.ci/run` in a fresh clone of commit 5fc52d0 beside the shared documents, with an empty HOME) took 4,084 s on 8 cores and ended with `SIGNOFF OPEN` for namra, every failing row being on `signoff/pending`, and `SIGNOFF PASS` for namra_array. It used 17,377 s of CPU (user and system, every process it started). The run before it, of commit bf441b6 with the same circuits, took 3,076 s and 12,697 s of CPU. The spread comes from the macro decks, whose march took 1,100 to 1,300 s of transient CPU a corner under the full load of the run against 905 to 971 s when run alone (table above). On 2 cores the sign-off therefore cannot take less than about 106 to 145 minutes, beyond CI's limit of 120 minutes in the slower case. Both the 30 minutes on 8 cores and the 90 minutes on 2 are missed and stay open in `signoff/pending`.

A simultaneous cycle at tt on the schematic array (`make plots`), writing 0x5555 into row 1 while row 0 (all ones) is read:

![Simultaneous read and write at tt](doc/cycle_tt.png)

## Use

The project needs the sign-off tool `signoff`, ngspice, Magic, netgen, Python 3 with pytest, matplotlib and gdstk, and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make march` | the whole macro's march at tt through `signoff sim` |
| `make test` | every test, the check of generated files, the drawn array, and `signoff run` on each configuration, then prints `signoff/pending` |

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
| `namra/` | the cycle table, deck writers and every measurement in Python |
| `sizing/` | gm/ID and delay table generators and the tables they wrote |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | known-answer tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design failures, plot scripts |
