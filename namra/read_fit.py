"""Read-side parameters of the macro model, each a physical quantity measured on a block of its own.

    deck        runs                                                  gives
    dc          one cell, the sense inverter, the keeper column       read current table I(RWL, RBL), sense
                                                                      trip, keeper current with the sense low
    column      16 cells and the read column: two RBL ramps, a read   RBL charge from VDD to the trip, sense
                                                                      delay, flip-flop setup
    read_path   the macro's clock block, read decoder and columns     CLK to far-end RWL, the RWL edge, CLK to Q

The RBL wire comes from the extracted array. No parameter is worked back from a read access: the
model integrates C dV / (I_read - I_keeper) itself (model/namra_macro.sv), and the column's own
discharge time is only printed beside it.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, str(ROOT))
from namra import session, timing  # noqa: E402

LIMIT_S = 30 * 60
ROWS = 16
# RWL levels of the read current table, RBL step of its sweeps (V), and the charge ramp (ns)
RWL_LEVELS = 11
RBL_STEP_V = 0.01
RAMP_NS = 2.0
# fractions of VDD at which the far-end RWL edge is given to the model
EDGE_FRACTIONS = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 0.995)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[fpnum])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    scale = 1e6 if match.group(2) == "meg" else UNITS.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def rbl_wire_caps(netlist_text):
    """Capacitance on each RBL of the extracted namra_array in fF, coupling capacitors counted to ground."""
    match = re.search(r"^\.subckt\s+namra_array\b(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise ValueError("the netlist has no namra_array")
    ports = match.group(1).splitlines()[0].split()
    caps = {int(port[3:]): 0.0 for port in ports if re.fullmatch(r"RBL\d+", port, re.I)}
    if not caps:
        raise ValueError("namra_array has no RBL port")
    found = 0
    for line in match.group(1).splitlines():
        parts = CAPACITOR.match(line)
        if not parts:
            continue
        found += 1
        value = spice_number(parts.group(3)) * 1e15
        for node in {parts.group(1).upper(), parts.group(2).upper()}:
            rbl = re.fullmatch(r"RBL(\d+)", node)
            if rbl and int(rbl.group(1)) in caps:
                caps[int(rbl.group(1))] += value
    if not found:
        raise ValueError("namra_array has no capacitors, so it is not the extracted array")
    if min(caps.values()) <= 0:
        raise ValueError("an RBL of namra_array has no capacitor")
    return caps


def dc_deck(header, netlist, vdd):
    """DC sweeps of one cell and the read column, each circuit alone, so a sweep solves only its own.

    The read current of one cell storing 1 over the RBL voltage at each RWL level, the sense
    inverter's transfer curve, and the keeper's current with the sense output held low on an RBL with
    16 cells whose RWL is low.
    """
    sweeps = "\n".join(f"alter vwq dc = {level:.4f}\ndc vrq {vdd:.4f} 0 -{RBL_STEP_V:g}\n"
                       f"let i_read = -i(vrq)\nwrdata read_{k}.txt i_read"
                       for k, level in enumerate(rwl_levels(vdd)))
    cells = "\n".join(f"Xk{r} 0 0 0 rbl_k vdd 0 namra_bitcell" for r in range(ROWS))
    return f"""* read_fit dc: read current table, sense trip and keeper
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}

* read current of one cell storing 1, RWL and RBL forced
Vrq rbl_q 0 {{vdd}}
Vwq rwl_q 0 {{vdd}}
Xq 0 rwl_q 0 rbl_q vdd 0 namra_bitcell
Vn1q xq.n1 0 {{vdd}}

* sense trip, precharge off
Vrt rbl_t 0 {{vdd}}
Rclkt vdd clk_t 300
Xtrip rbl_t clk_t vdd q_t vdd 0 namra_read_column

* keeper, precharge off and the sense output held low
Vk rbl_k 0 {{vdd}}
Rclkk vdd clk_k 300
{cells}
Xk rbl_k clk_k vdd q_k vdd 0 namra_read_column
Vsk xk.sense 0 0

.control
set num_threads=1
{sweeps}

dc vrt 0 {vdd:.4f} 1m
meas dc trip find v(rbl_t) when v(xtrip.sense)=v(rbl_t)
echo "sense_trip_v = $&trip"

dc vk 0 {vdd:.4f} {RBL_STEP_V:g}
let i_keeper = i(vk)
wrdata keeper.txt i_keeper
.endc
.end
"""


def column_deck(header, netlist, wire_ff, vdd, trip):
    """One column of 16 schematic cells with the read column, its RBL wire taken from the extraction.

    The RBL charge from VDD to the trip by two ramps of T and 2T with the sense output held low, and
    a read of 1 from row 15 for the sense delay and the flip-flop's setup.
    """
    cells = "\n".join(f"Xc{r} 0 rwl{r} 0 rbl vdd 0 namra_bitcell" for r in range(ROWS))
    rwl_idle = "\n".join(f"Vrwl{r} rwl{r} 0 0" for r in range(ROWS - 1))
    stored = "\n".join(f".ic v(xc{r}.n1)={{vdd}} v(xc{r}.n2)=0" for r in range(ROWS))
    ramps = []
    for k, ramp in enumerate((RAMP_NS, 2 * RAMP_NS), 1):
        ramps.append(f"Vh{k} rbl_h{k} 0 dc {{vdd}} pwl(0 {{vdd}} 1n {{vdd}} {1 + ramp:g}n 0)")
        ramps.append(f"Rclkh{k} vdd clk_h{k} 300")
        ramps += [f"Xh{k}c{r} 0 0 0 rbl_h{k} vdd 0 namra_bitcell" for r in range(ROWS)]
        ramps.append(f"Xh{k} rbl_h{k} clk_h{k} vdd q_h{k} vdd 0 namra_read_column")
        # the sense output stays low while RBL falls to the trip
        ramps.append(f"Vsh{k} xh{k}.sense 0 0")
        ramps.append(f"Xbh{k} q_h{k} 0 0 vdd vdd q_h{k}_out sky130_fd_sc_hd__buf_2")
    ramps = "\n".join(ramps)
    return f"""* read_fit column: RBL charge, sense delay and setup of one column
.include {header}
.include {netlist}
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {{vdd}}

* RBL charge: 16 cells with RWL low and the read column with precharge off and the sense output
* held low, RBL ramped from VDD to 0 in {RAMP_NS:g} and {2 * RAMP_NS:g} ns
{ramps}

* read of 1 from row 15, RBL wire from the extracted array
Vclk clk_s 0 pwl(0 {{vdd}} 20n {{vdd}} 20.1n 0)
Rclk clk_s clk 300
Vrwl rwl_s 0 pwl(0 {{vdd}} 10n {{vdd}} 10.1n 0)
Rrwl rwl_s rwl_in 300
Xrwl rwl_in rwl{ROWS - 1} vdd 0 namra_inv wn=2 wp=4
Crwl rwl{ROWS - 1} 0 20f
{rwl_idle}
{cells}
Cwire rbl 0 {wire_ff:.4f}f
Xrc rbl clk vdd q vdd 0 namra_read_column
Xbq q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2
{stored}
.ic v(rbl)={{vdd}}

.control
set num_threads=1
tran 10p 16n
meas tran t_h1 when v(rbl_h1)={trip:.6f} fall=1
meas tran t_h2 when v(rbl_h2)={trip:.6f} fall=1
meas tran q_h1 integ i(vh1) from=1n to=t_h1
meas tran q_h2 integ i(vh2) from=1n to=t_h2
* the keeper's charge doubles with the ramp's time, the RBL's does not
let charge_fc = 1e15*(2*q_h1 - q_h2)
echo "rbl_charge_fc = $&charge_fc"
meas tran t_rwl when v(rwl{ROWS - 1})={vdd / 2:.4f} rise=1 from=9n
meas tran t_trip when v(rbl)={trip:.6f} fall=1 from=9n
meas tran t_sense when v(xrc.sense)={vdd / 2:.4f} rise=1 from=9n
meas tran t_master when v(xrc.master_f)={vdd / 2:.4f} rise=1 from=9n
let sense_delay_ns = 1e9*(t_sense - t_trip)
let setup_ns = 1e9*(t_master - t_sense)
let discharge_ns = 1e9*(t_trip - t_rwl)
echo "sense_delay_ns = $&sense_delay_ns"
echo "ff_setup_ns = $&setup_ns"
echo "column_discharge_ns = $&discharge_ns"
.endc
.end
"""


def rwl_levels(vdd):
    """RWL voltages of the read current table, 0 to VDD in tenths."""
    return [vdd * k / (RWL_LEVELS - 1) for k in range(RWL_LEVELS)]


def run_deck(folder, name, text, reduced=True):
    """ngspice on the deck; reduced=False starts it without the folder's .spiceinit (HSPICE mode)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(session.kit_deck(text, folder, name))
    command = ["ngspice", "-b", f"{name}.sp"] if reduced else ["ngspice", "-n", "-b", f"{name}.sp"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=LIMIT_S)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"{name}: ngspice failed ({done.returncode}): {errors[:3]}")
    return done.stdout


def echoed(output, names):
    """The echoed 'name = number' lines that are asked for; each must be there once and be a number."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is not a number")
            found[match.group(1)] = value
    missing = set(names) - set(found)
    if missing:
        raise ValueError(f"not printed: {sorted(missing)}")
    return found


def curve(text):
    """wrdata columns (voltage, current) as a list of pairs."""
    pairs = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"cannot read {line!r}")
        pairs.append((float(fields[0]), float(fields[1])))
    if len(pairs) < 10:
        raise ValueError("the curve has fewer than 10 points")
    if any(not math.isfinite(x) or not math.isfinite(y) for x, y in pairs):
        raise ValueError("the curve has a point that is not a number")
    return sorted(pairs)


def interpolate(pairs, x):
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise ValueError(f"{x:g} is outside the curve")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pairs[-1][1]


def current_table(texts, vdd):
    """(RBL levels, currents in uA by RWL level) from the wrdata files of the RWL levels' sweeps."""
    levels, rows = None, []
    for text in texts:
        pairs = curve(text)
        volts = [round(v, 6) for v, _ in pairs]
        if levels is None:
            levels = volts
        elif volts != levels:
            raise ValueError("the RWL levels' sweeps have different RBL points")
        rows.append([1e6 * i for _, i in pairs])
    if len(rows) != RWL_LEVELS:
        raise ValueError(f"{len(rows)} RWL levels, expected {RWL_LEVELS}")
    if levels[0] > 1e-6 or abs(levels[-1] - vdd) > 1e-6:
        raise ValueError(f"the RBL sweep runs {levels[0]:g} to {levels[-1]:g} V, not 0 to {vdd:g} V")
    return levels, rows


def rwl_edge(text, vdd, fractions=EDGE_FRACTIONS, after=0.0):
    """(ns from the 50% crossing, V) of the first rising edge after the given time (ns) of a wrdata
    (time, volts) waveform."""
    pairs = [(t, v) for t, v in curve(text) if 1e9 * t >= after]
    if len(pairs) < 10:
        raise ValueError(f"the RWL waveform has fewer than 10 points after {after:g} ns")
    times = [1e9 * t for t, _ in pairs]
    values = [v for _, v in pairs]
    crossings = []
    for fraction in fractions:
        level = fraction * vdd
        found = timing.crossings(times, values, level, "rise")
        if not found:
            raise ValueError(f"the RWL edge never reaches {fraction:g} of VDD")
        crossings.append(found[0])
    middle = timing.crossings(times, values, vdd / 2, "rise")[0]
    edge = [(t - middle, f * vdd) for t, f in zip(crossings, fractions)]
    if any(b[0] <= a[0] for a, b in zip(edge, edge[1:])):
        raise ValueError("the RWL edge does not rise through its levels in order")
    return edge


def table_text(comment, edge, rwl, rbl, currents, keeper):
    """The model's READ_TABLE: a comment line, then the edge, the levels, the currents and the keeper."""
    if "\n" in comment:
        raise ValueError("the comment must be one line")
    if len(currents) != len(rwl) or any(len(row) != len(rbl) for row in currents) or len(keeper) != len(rbl):
        raise ValueError("the current table does not match its levels")
    lines = [f"// {comment}", str(len(edge))]
    lines += [f"{t:.6f} {v:.6f}" for t, v in edge]
    lines += [f"{len(rwl)} {len(rbl)}", " ".join(f"{v:.6f}" for v in rwl), " ".join(f"{v:.6f}" for v in rbl)]
    lines += [" ".join(f"{i:.6g}" for i in row) for row in currents]
    lines.append(" ".join(f"{i:.6g}" for i in keeper))
    return "\n".join(lines) + "\n"


def charge_cap(charge_fc, vdd, trip, wire_ff):
    """RBL capacitance in fF: the column's charge from VDD to the trip over that swing, plus the wire."""
    if not 0 < trip < vdd or charge_fc <= 0 or wire_ff < 0:
        raise ValueError(f"no RBL charge: {charge_fc:g} fC, trip {trip:g} V, wire {wire_ff:g} fF")
    return charge_fc / (vdd - trip) + wire_ff


def fit_column(folder, header, netlist, vdd, wire_ff):
    """Column parameters, and the RBL levels, read current table and keeper current for the read table."""
    # In HSPICE mode the column's DC sweeps took 13 times the Newton iterations (70 s against 5 s at
    # tt, the same figures), and its few devices expand in 2 s either way. The sweeps run in a deck
    # of their own: in the column deck each DC point solved the ramps' and the read's circuits too.
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("read_*.txt")) + [folder / "keeper.txt"]:
        old.unlink(missing_ok=True)
    found = echoed(run_deck(folder, "dc", dc_deck(header, netlist, vdd), reduced=False), ["sense_trip_v"])
    trip = found["sense_trip_v"]
    output = run_deck(folder, "column", column_deck(header, netlist, wire_ff, vdd, trip), reduced=False)
    found.update(echoed(output, ["rbl_charge_fc", "sense_delay_ns", "ff_setup_ns", "column_discharge_ns"]))
    rbl, currents = current_table([(folder / f"read_{k}.txt").read_text() for k in range(RWL_LEVELS)], vdd)
    keeper_curve = curve((folder / "keeper.txt").read_text())
    keeper = [1e6 * interpolate(keeper_curve, v) for v in rbl]
    params = {"RBL_CAP_FF": charge_cap(found["rbl_charge_fc"], vdd, trip, wire_ff), "SENSE_TRIP_V": trip,
              "SENSE_DELAY_NS": found["sense_delay_ns"], "FF_SETUP_NS": found["ff_setup_ns"]}
    return params, (rbl, currents, keeper), found


# the macro's instances that the read path deck keeps: the clock block with its wire loads, the read
# decoder and the read columns. The 16 write drivers' data latches load CKWD; with them the deck gave
# CLK to RWL 0.6588 ns and CLK to Q 0.4067 ns at tt, without them 0.6566 and 0.4068 ns at 0.78 of
# the CPU, so they are left out.
READ_PATH_PARTS = re.compile(r"^(XCLK|Cclki|Cckwd|Cren|Cresel|XRDEC|XRC\d+)$", re.I)
READ_PATH_COUNTS = {"XCLK": 1, "XRDEC": 1, "XRC": 16}
# the two cycles of the read path deck: rising edges at 2 and 12 ns, 5 ns high; the second is timed
PATH_RISES = (2.0, 12.0)
PATH_HIGH = 5.0
PATH_STOP_NS = PATH_RISES[-1] + PATH_HIGH + 2.0


def macro_parts(macro_text):
    """The namra_macro instances of the read path, each with its continuation lines, in the netlist's order."""
    match = re.search(r"^\.subckt\s+namra_macro\b.*?$(.*?)^\.ends", macro_text, re.I | re.M | re.S)
    if not match:
        raise ValueError("no namra_macro subcircuit")
    kept, keeping = [], False
    for line in match.group(1).splitlines():
        if line.startswith("+"):
            if keeping:
                kept[-1] += "\n" + line
            continue
        fields = line.split()
        keeping = bool(fields) and bool(READ_PATH_PARTS.match(fields[0]))
        if keeping:
            kept.append(line)
    counts = {name: sum(1 for part in kept if re.match(rf"{name}\d*\s", part, re.I)) for name in READ_PATH_COUNTS}
    if counts != READ_PATH_COUNTS:
        raise ValueError(f"namra_macro read path parts {counts}, expected {READ_PATH_COUNTS}")
    return kept


def read_path_deck(header, netlist, macro_text, vdd):
    """The macro's clock block, read decoder and read columns from its CLK pin, for the CLK to far-end
    RWL delay, the far-end RWL edge and CLK to Q.

    CLK comes through the kit buffer of the macro decks. RE is high and RA selects row 15 in both
    cycles; WE is low, so the write pulse generator's only load on CLKI is its clock gate, given here
    as its two gates. Each RWL carries the row decoder bench's row load (two 25 ohm segments with
    5 fF, and 12 fF of 16 MN2 gates). Every RBL is held at VDD by a source and pulled to 0 in the
    second high phase, so every Q rises after the second falling edge.
    """
    t0, t1 = PATH_RISES
    clock = " ".join(f"{t:g}n 0 {t + 0.1:g}n {{vdd}} {t + PATH_HIGH:g}n {{vdd}} {t + PATH_HIGH + 0.1:g}n 0"
                     for t in PATH_RISES)
    fall = t1 + 2.0
    rbl = f"pwl(0 {{vdd}} {fall:g}n {{vdd}} {fall + 0.1:g}n 0 {t1 + PATH_HIGH + 1:g}n 0 {t1 + PATH_HIGH + 1.1:g}n {{vdd}})"
    lines = ["* read_fit read path: the macro's clock block, read decoder and read columns",
             f".include {header}", f".include {netlist}",
             f".include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "* CLK through the macro decks' kit buffer",
             f"Vclk clk_s 0 pwl(0 0 {clock})", "Xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_8", "",
             "* read row 15, no write",
             "Vwe we 0 0", "Vre re 0 {vdd}", "Vwpulse wpulse 0 0"]
    lines += [f"Vwa{b} wa{b} 0 0" for b in range(4)] + [f"Vra{b} ra{b} 0 {{vdd}}" for b in range(4)]
    lines += ["", "* namra_macro's own instances"] + macro_parts(macro_text)
    lines += ["", "* the write pulse generator's clock gate on CLKI (namra_write_pulse Xgate and Xgclk)",
              "Xwpg clki we_q wpg_b vdd vss namra_nand2 wn=0.84 wp=0.84",
              "Xwpgi wpg_b wpg vdd vss namra_inv wn=1.68 wp=3.36", "", "* row loads"]
    for r in range(ROWS):
        lines += [f"Rrwl{r}a rwl{r} rwl{r}_mid 25", f"Rrwl{r}b rwl{r}_mid rwl{r}_far 25",
                  f"Crwl{r}m rwl{r}_mid 0 11f", f"Crwl{r}f rwl{r}_far 0 11f"]
    lines += ["", "* bit lines"]
    for c in range(16):
        lines += [f"Vrbl{c} rbl{c} 0 {rbl}", f"Cq{c} q{c} 0 5f"]
    half = f"{vdd / 2:.4f}"
    control = [".control", "set num_threads=1", f"save clk rwl{ROWS - 1}_far " + " ".join(f"q{c}" for c in range(16)),
               f"tran 20p {PATH_STOP_NS:g}n 0 100p",
               f"meas tran t_clk when v(clk)={half} rise=2", f"meas tran t_rwl when v(rwl{ROWS - 1}_far)={half} rise=2",
               f"meas tran t_fall when v(clk)={half} fall=2"]
    for c in range(16):
        control += [f"meas tran t_q{c} when v(q{c})={half} rise=1 from={t1 + PATH_HIGH - 1:g}n",
                    f"let q_ns_{c} = 1e9*(t_q{c} - t_fall)", f"echo \"clk_to_q_{c}_ns = $&q_ns_{c}\""]
    control += ["let clk_to_wl_ns = 1e9*(t_rwl - t_clk)", "echo \"clk_to_wl_ns = $&clk_to_wl_ns\"",
                f"wrdata rwl_edge.txt v(rwl{ROWS - 1}_far)", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def fit_path(folder, header, netlist, vdd):
    """CLK to the far-end RWL of row 15, its edge in the second read, and the slowest CLK to Q."""
    deck = read_path_deck(header, netlist, (ROOT / "spice" / "namra_macro.sp").read_text(), vdd)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rwl_edge.txt").unlink(missing_ok=True)
    output = run_deck(folder, "read_path", deck)
    names = ["clk_to_wl_ns"] + [f"clk_to_q_{c}_ns" for c in range(16)]
    found = echoed(output, names)
    edge = rwl_edge((folder / "rwl_edge.txt").read_text(), vdd, after=PATH_RISES[-1] - 1)
    return found["clk_to_wl_ns"], max(found[f"clk_to_q_{c}_ns"] for c in range(16)), edge


def fit(folder, header, netlist, vdd, corner="corner"):
    """Read-side model parameters at the corner that header sets, and the path of its read table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wire = max(rbl_wire_caps(Path(netlist).read_text()).values())
    # each deck in its own folder, since a folder holds one copy of the kit cells its decks use
    with ThreadPoolExecutor(max_workers=2) as pool:
        column = pool.submit(fit_column, folder / "column", header, netlist, vdd, wire)
        path = pool.submit(fit_path, folder / "path", header, netlist, vdd)
        params, (rbl, currents, keeper), found = column.result()
        params["RWL_DELAY_NS"], params["CLK_TO_Q_NS"], edge = path.result()
    params["VDD_V"] = vdd
    table = folder / "read_table.txt"
    comment = (f"NAMRA read table at {corner}, {vdd:g} V, generated by namra/read_fit.py: far-end RWL edge of the "
               f"read path run, MN2 and MN4 read current over RWL and RBL, keeper with the sense output low")
    table.write_text(table_text(comment, edge, rwl_levels(vdd), rbl, currents, keeper))
    found["rbl_wire_ff"] = wire
    for name, value in found.items():
        print(f"fit {name} = {value:g}", file=sys.stderr)
    return params, table
