"""Read-side parameters of the macro model, fitted from the read column, the row decoder and the array's RBL wiring."""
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
from namra import session  # noqa: E402

LIMIT_S = 30 * 60
ROWS = 16
BIAS_POINTS = 8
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


def column_deck(header, netlist, wire_ff, vdd):
    """One column of 16 schematic cells with the read column, its RBL wire taken from the extraction."""
    ac_points = "\n".join(f"alter vcap dc = {bias:.4f}\nac lin 1 1meg 1meg\n"
                           f"let c_ff = -1e15*imag(i(vcap))/(2*pi*1e6)\necho \"cap_{k} = {bias:.4f} $&c_ff\""
                           for k, bias in enumerate(bias_voltages(vdd)))
    cells = "\n".join(f"Xc{r} 0 rwl{r} 0 rbl vdd 0 namra_bitcell" for r in range(ROWS))
    rwl_idle = "\n".join(f"Vrwl{r} rwl{r} 0 0" for r in range(ROWS - 1))
    stored = "\n".join(f".ic v(xc{r}.n1)={{vdd}} v(xc{r}.n2)=0" for r in range(ROWS))
    cap_cells = "\n".join(f"Xk{r} 0 0 0 rbl_c vdd 0 namra_bitcell" for r in range(ROWS))
    return f"""* read_fit column: read current, sense trip, keeper, RBL load and sense delay of one column
.include {header}
.include {netlist}
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {{vdd}}

* read current of one cell storing 1
Vrr rbl_r 0 {{vdd}}
Xr 0 vdd 0 rbl_r vdd 0 namra_bitcell
Vn1r xr.n1 0 {{vdd}}

* sense trip and keeper, precharge off
Vrt rbl_t 0 {{vdd}}
Rclkt vdd clk_t 300
Xtrip rbl_t clk_t vdd q_t vdd 0 namra_read_column

* RBL load, 16 cells storing 1 with RWL low and the read column with precharge off
Vcap rbl_c 0 dc {{vdd}} ac 1
Rclkc vdd clk_c 300
{cap_cells}
Xcap rbl_c clk_c vdd q_c vdd 0 namra_read_column
Xbc q_c 0 0 vdd vdd q_c_out sky130_fd_sc_hd__buf_2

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
op
let v_sup = v(vdd)
let v_mid = 0.5*v(vdd)
set sup = "$&v_sup"
set half = "$&v_mid"

dc vrr $sup 0 -5m
let i_read = -i(vrr)
wrdata read_current.txt i_read

dc vrt 0 $sup 1m
meas dc trip find v(rbl_t) when v(xtrip.sense)=v(rbl_t)
let i_keeper = i(vrt)
wrdata keeper.txt i_keeper
echo "sense_trip_v = $&trip"
set trip_v = "$&trip"

{ac_points}
tran 10p 16n
meas tran t_rwl when v(rwl{ROWS - 1})=$half rise=1 from=9n
meas tran t_trip when v(rbl)=$trip_v fall=1 from=9n
meas tran t_sense when v(xrc.sense)=$half rise=1 from=9n
let sense_delay_ns = 1e9*(t_sense - t_trip)
let access_ns = 1e9*(t_sense - t_rwl)
let discharge_ns = 1e9*(t_trip - t_rwl)
echo "sense_delay_ns = $&sense_delay_ns"
echo "column_access_ns = $&access_ns"
echo "column_discharge_ns = $&discharge_ns"
.endc
.end
"""


def bias_voltages(vdd):
    """RBL voltages of the AC points, from VDD down to 0.4 VDD, which covers every sense trip seen."""
    return [vdd * (1 - 0.6 * k / (BIAS_POINTS - 1)) for k in range(BIAS_POINTS)]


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


def bias_caps(output):
    """(RBL voltage, capacitance in fF) of the AC points."""
    points = []
    for line in output.splitlines():
        match = re.match(r"^cap_(\d+) = (\S+) (\S+)$", line.strip())
        if match:
            points.append((float(match.group(2)), float(match.group(3))))
    if len(points) != BIAS_POINTS or any(c <= 0 or not math.isfinite(c) for _, c in points):
        raise ValueError(f"RBL load: {len(points)} good AC points of {BIAS_POINTS}")
    return points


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
    return sorted(pairs)


def interpolate(pairs, x):
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise ValueError(f"{x:g} is outside the curve")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pairs[-1][1]


def discharge(caps, read, keeper, vdd, trip, steps=200):
    """Time in ns from VDD to the trip by the integral of C/(I_read - I_keeper) dV; fF, A in, ns out."""
    if not 0 < trip < vdd:
        raise ValueError(f"sense trip {trip:g} V is outside 0 to {vdd:g} V")
    cap_curve = sorted(caps)
    total = 0.0
    for n in range(steps):
        v = trip + (vdd - trip) * (n + 0.5) / steps
        current = interpolate(read, v) - interpolate(keeper, v)
        if current <= 0:
            raise ValueError(f"the keeper holds RBL at {v:.3f} V against the read current")
        total += interpolate(cap_curve, v) * 1e-15 / current * (vdd - trip) / steps
    return total * 1e9


def effective_current(load_ff, vdd, trip, discharge_ns, keeper_ua):
    """Read current in uA that discharges load_ff from VDD to the trip in discharge_ns against the keeper."""
    if discharge_ns <= 0 or load_ff <= 0 or not 0 < trip < vdd:
        raise ValueError(f"no discharge: {load_ff:g} fF, {discharge_ns:g} ns, trip {trip:g} V")
    return load_ff * (vdd - trip) / discharge_ns + keeper_ua


def fit_column(folder, header, netlist, vdd, wire_ff):
    # In HSPICE mode the column's DC sweeps took 13 times the Newton iterations (70 s against 5 s at
    # tt, the same figures), and its few devices expand in 2 s either way.
    output = run_deck(folder, "column", column_deck(header, netlist, wire_ff, vdd), reduced=False)
    found = echoed(output, ["sense_trip_v", "sense_delay_ns", "column_access_ns", "column_discharge_ns"])
    caps = bias_caps(output)
    read = curve((folder / "read_current.txt").read_text())
    keeper = curve((folder / "keeper.txt").read_text())
    trip = found["sense_trip_v"]
    caps = [(v, c + wire_ff) for v, c in caps]
    load = sum(interpolate(sorted(caps), trip + (vdd - trip) * (n + 0.5) / 20) for n in range(20)) / 20
    keeper_ua = 1e6 * sum(interpolate(keeper, trip + (vdd - trip) * (n + 0.5) / 20) for n in range(20)) / 20
    # The DC integral counts the sense inverter's Miller peak at its trip as RBL load, which the
    # transient discharge never sees, and read 19% slow at sf. The current comes from the column's
    # own discharge, and the integral stays as a check.
    found["dc_discharge_ns"] = discharge(caps, read, keeper, vdd, trip)
    effective_ua = effective_current(load, vdd, trip, found["column_discharge_ns"], keeper_ua)
    return {"RBL_CAP_FF": load, "READ_CURRENT_UA": effective_ua, "KEEPER_CURRENT_UA": keeper_ua,
            "SENSE_TRIP_V": trip, "SENSE_DELAY_NS": found["sense_delay_ns"]}, found


# the write decoder and the cells of its rows, by instance and net name
WRITE_SIDE = re.compile(r"\b(xwd|xw\d+c\d+|vwbl\S*|rwbl\S*)\b|wwl|wbl", re.I)
IC_TERM = re.compile(r"v\(([^)]+)\)=\S+", re.I)
# the fifth read's CLK edge is at 85 ns
READ_STOP_NS = 90
# the bench's own lines for CLK to the far-end RWL, taken from its .control section
READ_MEASURES = re.compile(r"^(option trtol=|meas tran vdd_t |let half =|meas tran d_rwl_\d |let clk_to_wl_ns =|echo \"clk_to_wl_ns =)")


def read_decoder_deck(bench, header, netlist):
    """The row decoder bench cut to its read side, for CLK to the far-end RWL.

    The write decoder, its word-line loads and the cells and WBL drivers of its rows go, and the
    transient stops after the fifth read; the measures are the bench's own lines. Both enables
    stay, so CLK keeps its load. At tt, 1.5 V, 27 C the delay moved from 0.4235 to 0.4233 ns at
    0.18 of the CPU (design failures, Sign-off over the 9,000 s budget).
    """
    lines = bench.splitlines()
    if not any(line.lower().startswith(".control") for line in lines):
        raise ValueError("the row decoder bench has no .control section")
    cut = next(k for k, line in enumerate(lines) if line.lower().startswith(".control"))
    kept, dropping = [lines[0], f".include {header}", f".include {netlist}"], False
    for line in lines[1:cut]:
        if line.startswith("+") and dropping:
            continue
        dropping = False
        if line.lower().startswith(".ic"):
            terms = [m.group(0) for m in IC_TERM.finditer(line) if not WRITE_SIDE.search(m.group(1))]
            if terms:
                kept.append(".ic " + " ".join(terms))
            continue
        if not line.startswith("*") and WRITE_SIDE.search(line):
            dropping = True
            continue
        kept.append(line)
    text = "\n".join(kept)
    if not re.search(r"^XRD\b", text, re.M) or re.search(r"^XWD\b", text, re.M | re.I):
        raise ValueError("the read side of the row decoder bench was not found")
    measures = [line for line in lines[cut:] if READ_MEASURES.match(line)]
    if len(measures) != 10:
        raise ValueError(f"{len(measures)} of the row decoder bench's 10 lines for CLK to RWL were found")
    control = [".control", "set num_threads=1", measures[0],
               "save vdd clk " + " ".join(f"rwl{r}_far" for r in range(ROWS)),
               f"tran 20p {READ_STOP_NS}n 0 200p", *measures[1:], ".endc", ".end"]
    return text + "\n" + "\n".join(control) + "\n"


def fit_decoder(folder, header, netlist):
    deck = read_decoder_deck((ROOT / "benches" / "row_decoder.sp").read_text(), header, netlist)
    output = run_deck(folder, "row_decoder", deck)
    return echoed(output, ["clk_to_wl_ns"])["clk_to_wl_ns"]


def fit(folder, header, netlist, vdd):
    """Read-side model parameters at the corner that header sets."""
    folder = Path(folder)
    wire = max(rbl_wire_caps(Path(netlist).read_text()).values())
    with ThreadPoolExecutor(max_workers=2) as pool:
        column = pool.submit(fit_column, folder, header, netlist, vdd, wire)
        decoder = pool.submit(fit_decoder, folder, header, netlist)
        params, found = column.result()
        params["RWL_DELAY_NS"] = decoder.result()
    params["VDD_V"] = vdd
    for name, value in found.items():
        print(f"fit {name} = {value:g}", file=sys.stderr)
    return params
