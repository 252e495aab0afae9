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

## Results

Every figure is from the schematic (transistors with junction areas and estimated wire loads), with the fixed TRIM code 5, since the array is not drawn yet and the trim procedure is not built. "CI" marks a figure of the last `signoff run` in CI; the others come from `signoff sim signoff/namra.toml BENCH --corner CORNER` from the project root. Rows that are not met, and parts not built, are listed in `signoff/pending`.

| Figure | Limit | Corner | Value | View | Run |
|---|---|---|---|---|---|
| Bit errors on the full pattern, 1,024 bits | 0 | tt | 0 | schematic | march, tt, CI |
| Bit errors on the full pattern | 0 | ff, fs, sf | 0 | schematic | march, CI |
| Bit errors on the full pattern | 0 | ss | 664 (open) | schematic | march, ss, CI |
| Highest unaddressed word line during the march | 200 mV (own) | tt | 0.9 mV | schematic | march, tt, CI |
| Highest word line outside its cycles | 200 mV (own) | fs | 959 mV, the own pulse's tail (open) | schematic | march, fs, CI |
| Read access, RWL 50% to sense output 50% | 5 ns (stretch 3.5 ns) | ss | 0.58 ns; not measured in CI (open) | schematic | read_access, ss |
| Write pulse at code 5 over the shortest writing pulse | 1.2 | tt | 2.14 | schematic | write_margin, tt, CI (2.19 ns over 1.02 ns) |
| Same | 1.2 | ss, ff, sf | 2.23, 1.52, 2.41 | schematic | write_margin, CI |
| Same | 1.2 | fs | no writing pulse below 9 ns (open) | schematic | write_margin, fs, CI |
| Energy per simultaneous read-and-write cycle | 8 pJ (stretch 4 pJ) | tt | 5.52 pJ | schematic | energy, tt, CI |
| Read noise margin, worst of 100 mismatch samples at every corner | 80 mV | sf | 356 mV | schematic | rnm, CI |
| Array standby leakage | 1.5 uA | ff | 0.010 uA | schematic | leakage, ff, CI |
| Write-1 window, n1 ceiling minus MN4/MP2 trip | 60 mV (own) | fs | 153 mV | schematic | write_window, fs, CI |
| Cells of a 16-cell row left unwritten, 16 mismatch samples | 0 (own) | fs | 1 to 5 (open) | schematic | write_mismatch, fs, CI |
| Model read access error | 15% | every | not built | | |

The specification asks for read access, write pulse ratio, energy and the march on the extracted array, so none of those rows is signed off yet. At ss the whole macro reads and writes its first cycles and then stops, in the march and in read_access alike, and the cause is not found yet. The full corner table is left by `signoff run` in `spec/table.md` of its output folder.

### Write window

At the write corner (fs, 1.35 V, 0 C) n1 rises to a ceiling of 641 mV during a write 1 and the MN4/MP2 inverter trips at 488 mV, a window of 153 mV (write_window, fs). At tt the window is 332 mV. Near threshold, MN4 carries only 35 nA/um at fs with its gate at 0.6 V, so one cell needs 5.8 ns to write a 1 there against 0.77 ns at tt. With 16 cells on a drooping word line the trimmed pulse, cut by the falling clock at 9.4 ns, still leaves 5 of 16 cells of a row unwritten at fs (write_mismatch, fs, nominal devices). That row is open in `signoff/pending`.

### Pulse law

The trim sweep at tt, 1.5 V, 27 C gives these far-end WWL widths (trim_sweep, tt):

| TRIM | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| P (ns) | 0.54 | 0.65 | 0.82 | 1.02 | 1.55 | 2.19 | 4.00 | 9.59 |

The least P(k+2)/P(k) is 1.51, the shortest pulse that writes the row (0x0F0F over 0x00FF, then the single 1 of 0x8000 at the far end) is 1.02 ns, and the first code that writes the row is 3, so the benches use code 5.

### Cost of the march

The full pattern is 65 cycles of 20 ns. With a largest time step of 20 ps it took 72,198 time points and 3,347 s of CPU at tt in ngspice, over the budget of 20 minutes of one core. With a 200 ps step it takes 14,212 time points and 890 s of CPU (march, tt, in CI). The march runs as two decks in parallel, each started from the expected contents by .ic and each comparing all 256 cells with the expected contents at its end, so a failed write or a disturb late in a deck still counts. Every whole-macro deck also needs about 3 GB and 2 to 3 minutes to expand the kit's binned models, so the decks of a run share four machine-wide slots. The last whole CI run (`.ci/run` in a fresh clone with an empty HOME) took 2,947 s on 8 cores and ended `SIGNOFF OPEN`, with every failing row on `signoff/pending`.

A simultaneous cycle at tt, writing 0x5555 into row 1 while row 0 (all ones) is read:

![Simultaneous read and write at tt](doc/cycle_tt.png)

## Use

The project needs the sign-off tool `signoff`, ngspice, Python 3 with pytest and matplotlib, and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make march` | the whole macro's march at tt through `signoff sim` |
| `make test` | every test, the check of generated files, and `signoff run` on each configuration, then prints `signoff/pending` |

`make sizing` regenerates the gm/ID and gate-delay tables in `sizing/tables/` (outside CI), and `make plots` redraws the cycle plot.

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
| Q | output | 16 | Read data, held for a whole cycle |
| VDD, VSS | supply | | 1.5 V nominal |

Reading and writing the same row in one cycle is outside the specification.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `namra_array.sp` is typed out by `namra_array.py` |
| `benches/` | ngspice decks; `read_access.sp` and `energy.sp` are typed out by `namra/decks.py` |
| `namra/` | the cycle table, deck writers and every measurement in Python |
| `sizing/` | gm/ID and delay table generators and the tables they wrote |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | known-answer tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design failures, plot script |
