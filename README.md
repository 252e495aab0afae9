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
| Load on one RBL, 16 cells and wire, extracted | 20.1 to 21.2 fF over tt, ss and ff (limit 30 fF, own) |

The plan's cell area of 12 um2 is missed by a factor of two. For the comparison with an 8T two-port cell, `layout/namra_ref8t.py` draws one under the same rules and drawing style, with eight 0.42/0.15 devices (`spice/namra_ref8t.sp`), at 2.280 x 3.680 um, 8.39 um2 a bit. The NAMRA cell is 2.56 times that, against the plan's 0.6 at most, so both area targets stay open in `signoff/pending`. Magic DRC and netgen LVS pass on the array and on a 2 x 2 tile of the 8T cell, and the planted layout fault (MN2's source contact left out) is caught by LVS (`signoff run signoff/namra_array.toml`).

![Lower left 2 x 2 cells of the drawn array](doc/array.png)

## Clock

The clock period is 20 ns (50 MHz). CLK is high for 15 ns and low for 5 ns. Inputs are captured at the rising edge and must change no earlier than the hold time after it (at most 0.19 ns at ss). The write pulse ends with the falling clock at the latest. At fs, 1.35 V, 0 C the trimmed code-4 pulse would run past the falling clock on its own delay, so the clock cuts it at 14.96 ns, 1.70 times the shortest write of the row there. The low phase holds the RBL precharge (0.96 ns at ss) and the output flip-flops. The datasheet (doc/datasheet.md) gives the timing, the trim, energy, leakage, the read noise margin, the crossings and the model at each corner.

## Results

"CI" below means the clean-clone CI run of commit 66c3a98 (`.ci/run` in a fresh clone with an empty HOME, on 2 cores under `taskset -c 0,1`). It ran every bench and fault of namra and the array's configuration. It ended `SIGNOFF OPEN` for namra, since every row that fails is on `signoff/pending`, and `SIGNOFF PASS` for namra_array (DRC, LVS, the RBL load and the layout fault); namra is therefore not signed off. The macro benches simulate the transistor periphery from its schematics with junction areas, over the drawn array as the project's reduced extraction of Magic's netlist (extracted array below). Every bench that rests on the trimmed code first runs the trim at its corner's process, 1.5 V and 27 C.

| Figure | Limit | Corner | Value | Netlist | Run |
|---|---|---|---|---|---|
| Bit errors on the full pattern, 1,024 bits, trimmed code | 0 | tt, ss, ff, fs, sf | 0 at each | extracted array | march, CI |
| Read access, RWL 50% to sense output 50% | 5 ns (stretch 3.5 ns) | ss | 0.745 ns | extracted array | read_access, CI |
| Trimmed pulse over the shortest pulse that writes all four transitions | 1.2 | tt, ss, ff, fs, sf | 1.76, 2.78, 2.02, 1.70, 2.30 (codes 3, 4, 3, 4, 3) | row 15 cut from the extracted array | write_margin, CI |
| Energy per simultaneous read-and-write cycle, trimmed code 3 | 8 pJ (stretch 4 pJ) | tt | 6.99 pJ (stretch missed) | extracted array | energy, CI |
| Read noise margin, worst of 100 mismatch samples | 80 mV | tt, ss, ff, fs, sf | 490, 442, 484, 432, 381 mV | schematic cell | rnm, CI |
| Array standby leakage | 1.5 uA | ff | 0.030 uA | extracted array | leakage, CI |
| Model read access against the transistors | 15% | tt, ss, ff, fs, sf | 2.98, 2.58, 2.87, 2.41, 2.27% | model against extracted array | model, CI |
| Self-test engine, failed checks and unknown outputs after reset | 0, 0 | | 0, 0 | model in Icarus | bist, CI |
| Self-test engine after the stock flow, setup and hold slack, routing violations | 0 ns, 0 ns, 0 | slow and fast Liberty | 3.05 ns, 0.130 ns, 0 | sky130hd | bist_flow, CI |
| Write pulse over the row's shortest write at the corner, over the same at its trim point (tracking, own) | 0.9 | tt, ss, ff, fs, sf | 1.014, 0.994, 1.058, 0.887 (missed), 0.924 | generator on its own delay, row 15 cut from the extracted array | write_margin, CI |
| Least P(k+2)/P(k), own delay, at the corner and at its process, 1.5 V, 27 C (own) | 1.35 | tt, ss, ff, fs, sf | 1.46, 1.51, 1.67, 1.78, 1.53 and 1.46, 1.45, 1.50, 1.53, 1.65; every code pulses at each | schematic row | pulse_law, CI |

The project's own rows are met in the same run except two. The pulse tracking at fs is 0.887 against 0.9: there the row's shortest write grows 5.24 times from the trim point and the uncut pulses 4.65 to 4.68 times, and the trimmed pulse is cut by the clock at 1.70 times the shortest write. The loaded write at fs takes 1.29 times a lone one against 1.10 (write_loading). Both stand in `signoff/pending` with their causes and attempts, beside the cell area, the ratio current, the cut pulse in mismatch, the model's physical read path, the clock-high time of a read and the cost of the sign-off. A write of 0 into the row being read now completes at every corner (march). The pulse shortens over consecutive cycles, since each pulse lifts the replica bias a little (design failures); the trim and every row above ran with it.

## Cost

The sign-off is budgeted at 12,000 s of CPU, so that it lands within CI's 120 minutes on a machine of 2 cores. The CI run of commit 66c3a98 on 2 cores (`taskset -c 0,1`, empty HOME) took 6,418 s and 12,105 s of CPU (`times` of `.ci/run`: 11,839 s user and 266 s system), within the 120 minutes but 105 s (0.9%) over the budget, so the cost stays open in `signoff/pending`. During its first 45 minutes, runs for the datasheet (crossings, latch_timing at tt, fs and sf, standby current, the cycle plot and a march deck at ff) took the machine's other six cores, and its march decks took 871 to 1,005 s of CPU against 800 to 927 s in the 8-core run of commit adc3b3b; an idle 2-core machine has not been run. The 8-core run of commit 1811f86 (documents only over 66c3a98), with nothing else on the machine, took 1,853 s and 10,538 s of CPU. The 8-core run of adc3b3b, before the read decks' 100 ps step and the write decks' tolerance of 3e-4, took 2,090 s and 12,349 s of CPU. Before this round of cuts the 8-core run of commit 45dd91f took 2,992 s and 16,741 s, and that of 7d4eeae 6,399 s and 38,074 s. The cuts are in the design failures (Sign-off over its CPU budget).

The table gives each bench's CPU and wall time in the 2-core run, summed over its corners, from `namra/cpu_log.py`, which `.ci/run` starts beside the sign-off. It samples every process every 0.5 s and charges it to the bench of its run folder, so it misses processes shorter than that, and its total falls 435 s short of `times`.

| Configuration | Bench | Corners or items | CPU (s) | Wall, summed over corners (s) |
|---|---|---|---|---|
| namra | march | ff, fs, sf, ss, tt | 4,657 | 5,276 |
| namra | write_margin | ff, fs, sf, ss, tt | 2,097 | 2,138 |
| namra | model | ff, fs, sf, ss, tt | 1,774 | 1,701 |
| namra | write_mismatch | fs | 648 | 474 |
| namra | latch_timing | ff, ss | 421 | 434 |
| namra | energy | tt | 395 | 451 |
| namra | trim_sweep | tt | 255 | 296 |
| namra | pulse_law | ff, fs, sf, ss, tt | 199 | 269 |
| namra | trim | tt | 195 | 168 |
| namra | faults | narrow_starving_unit, short_mp2, bist_no_inverse | 155 | 90 |
| namra | read_access | ss | 138 | 141 |
| namra | leakage | ff | 104 | 104 |
| namra | read_column | ff, sf, ss | 85 | 85 |
| namra | bist_flow | tt | 78 | 172 |
| namra | write_loading | fs | 68 | 58 |
| namra | rnm | ff, fs, sf, ss, tt | 61 | 199 |
| namra | row_decoder | fs, ss | 43 | 43 |
| namra | write_pulse_idle | ff, fs, sf, ss, tt | 40 | 100 |
| namra | write_window | ff, fs, sf, ss, tt | 11 | 14 |
| namra | cells | namra_array | 2 | 3 |
| namra_array | array_rbl | ff, ss, tt | 231 | 231 |
| namra_array | drc, faults, cells | | 13 | 14 |
| | total sampled | | 11,670 | |

A trim takes about 150 to 230 s, about 130 to 190 s of it the write fit on row 15 cut from the extracted array, and 13 benches run one (the march and write_margin at each corner, energy, write_mismatch and the trim bench). Every ngspice deck that the project's Python starts runs in ngspice's HSPICE mode, which keeps of the kit's binned model cards only the one each device uses, so a whole-macro deck expands in about 82 s and 3.1 GB. Its operating point is not solved (every storage node is set by .ic and the transient starts with `uic`). The march is one deck a corner of 9,554 to 10,472 time points and 609 to 699 s of transient at a 1 ns largest step, with the Q-hold and same-row cycles after the full pattern. A run has 12 such decks, one march and one model deck at each corner, read_access at ss and energy at tt, and they share machine-wide memory slots that follow the cores and memory the run sees (two on 2 cores). At fs write_margin also holds a slot for its deck and search on the whole extracted array.

## Use

The project needs the sign-off tool `signoff`, ngspice, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (under `$FLOW_HOME`, default `/opt/orfs/flow`), KLayout, Python 3 with pytest, matplotlib and gdstk, and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make march` | the whole macro's march at tt through `signoff sim`, about 20 minutes, reporting its deck as it starts and ends with its CPU time |
| `make test` | every test, the check of generated files, the drawn array and its reduced extraction, and `signoff run` on each configuration, then prints `signoff/pending` |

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
