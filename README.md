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

The input latches are transparent while their own clocks are low. Each latch group (read address, write address, write data) has its own clock gate, which closes from the first stage of the clock input and opens only after the delayed clock, and on the write side the write pulse, has fallen. The write pulse is a current-starved delay whose starving gates sit at the output of a replica of the write-1 path, so the pulse lengthens where a cell's write 1 slows down. The TRIM code switches starving current off and delay capacitance on together, so every code pulses at every corner and each step of two codes lengthens the pulse by at least 1.45 times. The output flip-flops capture only in cycles with RE set, so Q holds the last data read through a cycle without a read.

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
| Load on one RBL, 16 cells and wire, extracted | 20.0 to 21.2 fF over tt, ss and ff (limit 30 fF, own; array_rbl, CI) |

The plan's cell area of 12 um2 is missed by a factor of two. For the comparison with an 8T two-port cell, `layout/namra_ref8t.py` draws one under the same rules and drawing style, with eight 0.42/0.15 devices (`spice/namra_ref8t.sp`), at 2.280 x 3.680 um, 8.39 um2 a bit. The NAMRA cell is 2.56 times that, against the plan's 0.6 at most, so both area targets stay open in `signoff/pending`. Magic DRC and netgen LVS pass on the array and on a 2 x 2 tile of the 8T cell, and the planted layout fault (MN2's source contact left out) is caught by LVS (`signoff run signoff/namra_array.toml`).

![Lower left 2 x 2 cells of the drawn array](doc/array.png)

## Clock

The clock period is 20 ns (50 MHz). CLK is high for 15 ns and low for 5 ns. Inputs are captured at the rising edge and must change no earlier than the hold time after it (at most 0.19 ns at ss). The write pulse ends with the falling clock at the latest. At fs, 1.35 V, 0 C the trimmed code-4 pulse would run past the falling clock on its own delay, so the clock cuts it at 14.96 ns, 1.70 times the shortest write of the row there. The low phase holds the RBL precharge (0.96 ns at ss) and the output flip-flops. The datasheet (doc/datasheet.md) gives the timing, the trim, energy, leakage, the read noise margin, the crossings and the model at each corner.

## Results

"CI" below means the clean-clone CI run of commit 1c2d15c (`.ci/run` in a fresh clone with an empty HOME, on 2 cores under `taskset -c 0,1`, nothing else on the machine). It ran every bench and fault of namra and the array's configuration. It ended `SIGNOFF OPEN` for namra, since every row that fails is on `signoff/pending`, and `SIGNOFF PASS` for namra_array (DRC, LVS, the RBL load and the layout fault); namra is therefore not signed off. The macro benches simulate the transistor periphery from its schematics with junction areas, over the drawn array as the project's reduced extraction of Magic's netlist (extracted array below). Every bench that rests on the trimmed code first runs the trim at its corner's process, 1.5 V and 27 C. Every row met in the run of commit 154222d before it is met, and every figure that this README and the datasheet give read the same (the word-line glitch at ff, ss, fs and sf, which they do not give, was not compared, and the march's files at tt were the same to the byte in a same-day run; the write-0 margin, keeper and droop rows come from decks that the commit does not touch); in the run of 154222d the RBL load, leakage and setup and hold had moved against the run of 66c3a98 (a larger time step and a coarser bisection; design failures, Sign-off over the 9,000 s budget). The model's rows come from the clean-clone CI run of commit 424019b on 8 cores (empty HOME, no taskset), which gave the model its read path from physical quantities (datasheet, Model); that run ended the same way and read every other figure of the table below as the run of 1c2d15c, the trimmed codes and the read noise margins included.

| Figure | Limit | Corner | Value | Netlist | Run |
|---|---|---|---|---|---|
| Bit errors on the full pattern, 1,024 bits, trimmed code | 0 | tt, ss, ff, fs, sf | 0 at each | extracted array | march, CI |
| Read access, RWL 50% to sense output 50% | 5 ns (stretch 3.5 ns) | ss | 0.745 ns | extracted array | read_access, CI |
| Trimmed pulse over the shortest pulse that writes all four transitions | 1.2 | tt, ss, ff, fs, sf | 1.76, 2.78, 2.02, 1.70, 2.30 (codes 3, 4, 3, 4, 3) | row 15 cut from the extracted array | write_margin, CI: narrowest of write_margin's five consecutive writes |
| Energy per simultaneous read-and-write cycle, trimmed code 3 | 8 pJ (stretch 4 pJ) | tt | 6.99 pJ (stretch missed) | extracted array | energy, CI |
| Read noise margin, worst of 100 mismatch samples | 80 mV | tt, ss, ff, fs, sf | 490, 442, 484, 432, 381 mV | schematic cell | rnm, CI |
| Array standby leakage | 1.5 uA | ff | 0.030 uA | extracted array | leakage, CI |
| Model read access against the transistors, the model's read path from physical quantities | 15% | tt, ss, ff, fs, sf | 0.46, 0.22, 1.22, 0.64, 0.45% | model against extracted array | model, CI run of 424019b |
| Clock-high time of a read and CLK to Q from the falling edge, Q rising, model against the transistors (printed, no limit) | | tt, ss, ff, fs, sf | 1.301 against 1.318 ns to 2.158 against 2.163 ns (at most 2.1% apart, fs); CLK to Q at most 2.3% apart (ss) | model against extracted array | model, CI run of 424019b |
| Self-test engine, failed checks and unknown outputs after reset | 0, 0 | | 0, 0 | model in Icarus | bist, CI |
| Self-test engine after the stock flow, setup and hold slack, routing violations | 0 ns, 0 ns, 0 | slow and fast Liberty | 3.05 ns, 0.130 ns, 0 | sky130hd | bist_flow, CI |
| Write pulse over the row's shortest write at the corner, over the same at its trim point (tracking, own) | 0.9 | tt, ss, ff, fs, sf | 1.014, 0.994, 1.058, 0.887 (missed), 0.924 | generator on its own delay, row 15 cut from the extracted array | write_margin, CI |
| Least P(k+2)/P(k), own delay, at the corner and at its process, 1.5 V, 27 C (own) | 1.35 | tt, ss, ff, fs, sf | 1.46, 1.51, 1.67, 1.78, 1.53 and 1.46, 1.45, 1.50, 1.53, 1.65; every code pulses at each | schematic row | pulse_law, CI |

The project's own rows are met in the same run except two. The pulse tracking at fs is 0.887 against 0.9: there the row's shortest write grows 5.24 times from the trim point and the uncut pulses 4.65 to 4.68 times, and the trimmed pulse is cut by the clock at 1.70 times the shortest write. The loaded write at fs takes 1.29 times a lone one against 1.10 (write_loading). Both stand in `signoff/pending` with their causes and attempts, beside the cell area, the ratio current, the cut pulse in mismatch, the pulse over consecutive cycles and the cost of the sign-off. A write of 0 into the row being read now completes at every corner (march). The pulse shortens over consecutive cycles, since each pulse lifts the replica bias a little (design failures). The figures above include it over write_margin's five writes only. Longer runs of back-to-back writes shorten the pulse further, most at ss.

## Cost

The sign-off is budgeted at 9,000 s of CPU on the machine where it runs (the plan's Proof budget), so that a machine of the same kind 40% slower still lands within CI's 120 minutes on 2 cores. The CI run of commit 1c2d15c on 2 cores (`taskset -c 0,1`, empty HOME, nothing else on the machine) took 7,326 s and 14,503 s of CPU (`times` of `.ci/run`: 14,233 s user and 270 s system), 126 s past CI's 120 minutes and 5,503 s over the budget, so the cost stays open in `signoff/pending` (ci_time). That commit cuts the kit's binned transistor cards to those that each deck's devices select (design failures, Sign-off over the 9,000 s budget). The machine ran slower that day than in the run of commit 154222d before it (11,962 s of CPU and 6,118 s on 2 cores): the benches that the commit does not touch took 1,269 s against 737 s, and the march's transient 85 to 110 ms a time point against 61 to 68 ms. The same-day runs side by side with the commit before it give the cut's own share: 17% of the march bench at tt and 34% of the trim bench, with the same result files to the byte. The run of 154222d on 8 cores took 2,463 s and 12,606 s of CPU, and that of 2f7792e 2,346 s and 12,575 s. The last commit with code, 892f76f (the write pulse's operating-point deck reads the cut cards too, with the same node levels, and the deck writers no longer prepare the folder twice), took 2,493 s and 13,717 s of CPU on 8 cores (`times`: 13,490 s user and 228 s system) in a clean clone with an empty HOME, with the same row figures as the 2-core run of 1c2d15c wherever they were compared (those that the README and datasheet give, the word-line glitch, write-0 margin, keeper and droop); its march transient took 847 to 989 s a corner, 81 to 104 ms a time point.

The CI run of commit 424019b on 8 cores (empty HOME, no taskset) took 2,645 s and 14,528 s of CPU (`times`: 14,297 s user and 231 s system). That commit gives the model its read path from physical quantities: the read fit runs three decks of 4, 5 and 7.6 s of CPU at tt (DC sweeps, the column's charge and read, and the macro's clock block with the read decoder and columns) where it ran two of 5 and 7 s, in the model bench at each corner and in every trim, and the model bench's transistor deck runs 1 ns longer, for Q. The model bench took 1,737 s over five corners (327 to 365 s a corner). The march's transient, which the commit does not touch, took 827 to 1,064 s a corner (80 to 102 ms a time point) against 847 to 989 s (81 to 104 ms) in the run of 892f76f on 8 cores. The whole run took 811 s of CPU more than that one; that run's per-bench figures were not kept, and latch_timing, which neither commit touches, took 808 s here against 630 s in the 2-core run of 1c2d15c, so the commit's own share (about 4.6 s a read fit and the model deck's extra nanosecond) is not separated from the run-to-run spread. The clean-clone run of f134329 (the same code, with these documents) on 8 cores an hour later took 2,897 s and 16,088 s of CPU (`times`: 15,851 s user and 237 s system), with the march's transient at 919 to 1,176 s a corner (89 to 112 ms a time point) and every row figure the same; that 1,560 s between two runs of the same code is the machine's spread. The clean-clone run of 10c8951 (the same code, documents only) on 8 cores the next morning took 4,212 s and 23,409 s of CPU (`times`: 23,071 s user and 337 s system), with the march's transient at 1,200 to 1,716 s a corner (116 to 164 ms a time point) and the march at tt 1,764 s of CPU in 3,263 s of wall time, and the same row figures (the two pending rows, the model's clock high of a read and CLK to Q, write_pulse_ratio and leakage compared). The run of 23f9534, which adds that sentence, took 3,997 s and 22,772 s of CPU (`times`: 22,429 s user and 342 s system) an hour later, at 106 to 156 ms a time point, with the same figures.

The table gives each bench's CPU and wall time, summed over its corners, from `namra/cpu_log.py`, which `.ci/run` starts beside the sign-off. It samples every process every 0.5 s and charges it to the bench of its run folder, so it misses processes shorter than that, and its total falls 582 s (1c2d15c) and 327 s (154222d) short of `times`.

| Configuration | Bench | Corners or items | CPU, 1c2d15c (s) | Wall, 1c2d15c, summed (s) | CPU, 154222d (s) | Touched by 1c2d15c |
|---|---|---|---|---|---|---|
| namra | march | ff, fs, sf, ss, tt | 5,834 | 5,901 | 4,471 | yes |
| namra | write_margin | ff, fs, sf, ss, tt | 2,853 | 2,920 | 1,976 | yes |
| namra | model | ff, fs, sf, ss, tt | 1,587 | 1,535 | 2,021 | yes |
| namra | write_mismatch | fs | 884 | 652 | 793 | its trim only |
| namra | latch_timing | ff, ss | 630 | 637 | 377 | no |
| namra | trim_sweep | tt | 376 | 433 | 353 | yes |
| namra | energy | tt | 369 | 422 | 409 | yes |
| namra | pulse_law | ff, fs, sf, ss, tt | 262 | 350 | 303 | yes |
| namra | read_access | ss | 144 | 168 | 188 | yes |
| namra | trim | tt | 142 | 126 | 190 | yes |
| namra | rnm | ff, fs, sf, ss, tt | 132 | 429 | 42 | no |
| namra | bist_flow | tt | 116 | 221 | 71 | no |
| namra | faults | narrow_starving_unit, short_mp2, bist_no_inverse | 114 | 90 | 95 | yes |
| namra | read_column | ff, sf, ss | 101 | 102 | 77 | no |
| namra | row_decoder | fs, ss | 99 | 101 | 44 | no |
| namra | write_loading | fs | 91 | 70 | 95 | yes |
| namra | write_pulse_idle | ff, fs, sf, ss, tt | 56 | 127 | 36 | no |
| namra | leakage | ff | 33 | 32 | 20 | no |
| namra | write_window | ff, fs, sf, ss, tt | 15 | 40 | 10 | no |
| namra | cells | namra_array | 4 | 4 | 1 | no |
| namra_array | array_rbl | ff, ss, tt | 65 | 63 | 44 | no |
| namra_array | drc, faults, cells |  | 18 | 18 | 15 | no |
| | total sampled | | 13,921 | | 11,635 | |
| | `times` of `.ci/run` | | 14,503 | 7,326 (whole run) | 11,962 (6,118 s of wall, whole run) | |

The march is one deck a corner of 9,554 to 10,472 time points at a 1 ns largest step, with the Q-hold and same-row cycles after the full pattern. In the run of 1c2d15c its transient took 864 to 1,127 s of CPU a corner, 85 to 110 ms a time point (1,127 s for 10,472 points at tt), against 626 to 692 s and 61 to 68 ms in the run of 154222d; a reader can scale the march by that figure on another machine. A run has 12 whole-macro decks, one march and one model deck at each corner, read_access at ss and energy at tt. Each now reads only the kit's cards that its devices select, found by a listing pass of 3 to 4 s, and expands in about 19 s and 1.1 GB (march deck at tt) where it took about 110 s and 3.1 GB; they start from .ic with `uic`. They share machine-wide memory slots that follow the cores and memory the run sees (two on 2 cores), still counted at 3.2 GB a deck; at fs write_margin also holds a slot for its deck and search on the whole extracted array. Decks with the kit's mismatch switched on (write_mismatch's 16 samples) keep the kit's whole file, since the cut cards would draw other samples from the same seeds.

A trim took 142 s at tt in the trim bench, most of it the write fit on row 15 cut from the extracted array, and 13 benches run one (the march and write_margin at each corner, energy, write_mismatch and the trim bench), since signoff takes each row's figure from the bench that the row names and the benches share no results (`signoff/pending`, one_bench_a_corner). The march, energy, write_mismatch and the trim bench search the fit's shortest writes only until every code is decided; write_margin searches the largest of them to the tolerance, which its tracking needs.

The plan's budget lines against the 2-core run of 1c2d15c:

| Budget line (the plan's Proof budget) | Benches | Budget (s) | CPU, 2 cores (s) |
|---|---|---|---|
| Macro benches | march, write_margin, energy, read_access | 5,500 | 9,200 |
| Model bench | model | 900 | 1,587 |
| Write benches on the cut row | write_mismatch, trim_sweep, write_loading | 800 | 1,351 |
| Everything else | the other benches and faults, the array's configuration, tests, and what the sampling misses | 1,300 | 2,365 |
| Read replica timing | not built; its cycles go inside each corner's march deck | reserved, within the 500 s of the two modes | not run |
| 1.2 V retention | not built; its entry, dwell and exit go inside each corner's march deck | reserved, within the 500 s of the two modes | not run |
| Total | | 9,000 | 14,503 |

## Use

The project needs the sign-off tool `signoff`, ngspice, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (under `$FLOW_HOME`, default `/opt/orfs/flow`), KLayout, Python 3 with pytest, matplotlib and gdstk, and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make march` | the whole macro's march at tt through `signoff sim`, about 20 minutes, reporting its deck as it starts and ends with its CPU time |
| `make test` | every test, the check of generated files, the drawn array and its reduced extraction, and `signoff run` on each configuration, then prints `signoff/pending` |

| Other targets | What it does |
|---|---|
| `make model` | the model bench at tt: fits the model from block runs, runs it in Icarus and compares its read access, clock-high time of a read and CLK to Q with the transistors |
| `make model-table` | the model bench at tt, then copies its read table to `model/namra_read_tt.txt`, the table that the model reads by default |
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

Reading and writing the same row in one cycle is outside the specification. The write completes and the other rows keep their data at tt, ss, fs and sf, and the read data is then undefined. At ff a 0 written into the row being read is lost (datasheet, Ports).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `namra_array.sp` is typed out by `namra_array.py` |
| `layout/` | the gdstk scripts that draw the cell, the array and the 8T reference |
| `benches/` | ngspice decks; `read_access.sp` and `energy.sp` are typed out by `namra/decks.py` |
| `namra/` | the cycle tables, deck writers, the ngspice session, the array's reduced extraction, model fit, trim procedure, bench runners, the CPU log and every measurement in Python |
| `sizing/` | gm/ID and delay table generators and the tables they wrote |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | known-answer tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `model/` | the real-number SystemVerilog model of the macro |
| `rtl/` | the march self-test engine and its testbench |
| `flow/` | the engine's configuration and constraints for OpenROAD-flow-scripts |
| `doc/` | datasheet, design review, design failures, plots and the scripts of the datasheet's runs |
