#!/usr/bin/env python3
"""Arcrest real-number model fit"""

import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "arcrest_model.sv")

# Block characterisation points
BLOCK_TEMPS = [-20, 5, 27, 50, 70, 90, 110]
SUPPLIES = [1.08, 1.2, 1.32]
OFFSETS = [0.0, 1e-3]
OFFSET_LIMIT = 3e-3

# Whole-reference grid, one transient for each temperature
GRID_TEMPS = [-20, 27, 110]
GRID_END_US = 110.0
EN_RISE_US = 12.0
GRID_READS = [(1.2, 55.0, 60.0), (1.08, 80.0, 85.0), (1.32, 105.0, 110.0)]

# Nominal point of the model's parameters
TEMP_NOM = 27.0
VDD_NOM = 1.2
KELVIN = 273.15
BOLTZMANN_Q = 8.617333262e-5
SILICON_GAP_V = 1.12

# Working state of the reference, as in bench/measure.py
VREF_LOW = 0.54
VREF_HIGH = 0.66

ROW_PATTERN = re.compile(r"^row (\w+) (.*)$")
ERROR_PATTERN = re.compile(r"^\s*(error\b|.*simulation interrupted|.*timestep too small)",
                           re.IGNORECASE)


class FitError(Exception):
    pass


def say(text):
    print(text, flush=True)


# Running ngspice

def deck_head(title):
    return "\n".join([
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ""])


def run_ngspice(name, text):
    """Run one deck in the run folder and return its rows, failing on any ngspice error."""
    work = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(work, name + ".spice"), "w") as handle:
        handle.write(text)

    # Rows come from stdout alone, because ngspice's notes on stderr can split a line
    log_path = os.path.join(work, name + ".log")
    with open(log_path, "w") as log, open(os.path.join(work, name + ".err"), "w") as notes:
        try:
            code = subprocess.run(["ngspice", "-b", name + ".spice"], cwd=work, stdout=log,
                                  stderr=notes).returncode
        except FileNotFoundError:
            raise FitError("ngspice is not installed")
    with open(log_path) as handle:
        lines = handle.read().splitlines()
    with open(os.path.join(work, name + ".err")) as handle:
        notes = handle.read().splitlines()
    errors = [line for line in lines + notes if ERROR_PATTERN.match(line)]
    if code != 0 or errors:
        for line in errors[:5]:
            say(f"  {name}: {line.strip()}")
        raise FitError(f"ngspice run {name} failed (exit {code}), see {log_path}")

    rows = {}
    for line in lines:
        match = ROW_PATTERN.match(line.strip())
        if match:
            try:
                rows.setdefault(match.group(1), []).append([float(field) for field in match.group(2).split()])
            except ValueError:
                raise FitError(f"{name}: unreadable result line '{line.strip()}'")
    return rows


def expect(rows, kind, count):
    found = rows.get(kind, [])
    if len(found) != count:
        raise FitError(f"{kind}: {len(found)} result rows where {count} were expected")
    for row in found:
        if not all(math.isfinite(value) for value in row):
            raise FitError(f"{kind}: a result is not finite: {row}")
    return found


# Small numerics

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    augmented = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(augmented[row][column]))
        if abs(augmented[pivot][column]) < 1e-300:
            raise FitError("singular least-squares system")
        augmented[column], augmented[pivot] = augmented[pivot], augmented[column]
        for row in range(column + 1, size):
            factor = augmented[row][column] / augmented[column][column]
            for index in range(column, size + 1):
                augmented[row][index] -= factor * augmented[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = augmented[row][size] - sum(augmented[row][index] * result[index]
                                           for index in range(row + 1, size))
        result[row] = total / augmented[row][row]
    return result


def least_squares(basis, values):
    """Coefficients of the basis rows that best give values."""
    width = len(basis[0])
    if len(basis) < width:
        raise FitError("fewer points than coefficients")
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(width)]
    return solve(normal, right)


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise FitError(f"{x} lies outside the swept range {xs[0]} to {xs[-1]}")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + KELVIN)


# Block benches

def core_resistor_deck():
    """R1 and R2B with VB = VPTAT, so Q2 carries nothing, and R3 and R3D, against voltage."""
    temps = " ".join(str(temp) for temp in BLOCK_TEMPS)
    return deck_head("Arcrest core resistor strings against voltage and temperature") + f"""
vstring string 0 dc 0
vvb string vb dc 0
vvptat string vptat dc 0
vvref string vref dc 0
vvdet string vdet dc 0
vva va 0 dc 0
xcore va vb vptat vref vdet vtap_hi vtap_lo 0 arcrest_core

* VREF port capacitance of the core at the working VREF
vacref refac 0 dc 0.6 ac 1
xcoreac vaac vbac vptatac refac vdetac tapac1 tapac2 0 arcrest_core
vvaac vaac 0 dc 0.3
vvbac vbac 0 dc 0.3
vvptatac vptatac 0 dc 0.3
vvdetac vdetac 0 dc 0.6

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach temperature {temps}
  option temp=$temperature
  setplot const
  destroy all
  dc vstring 0.02 0.9 0.01
  let r1 = v(string) / i(vvptat)
  let r2b = v(string) / i(vvb)
  let r3 = v(string) / i(vvref)
  let r3d = v(string) / i(vvdet)
  wrdata resistors_$temperature r1 r2b r3 r3d
end

* Port capacitance at the nominal temperature
option temp={TEMP_NOM:g}
setplot const
destroy all
ac lin 1 10k 10k
let cref = -imag(i(vacref)) / (2 * pi * 10e3)
echo "row coreac $&cref"
.endc
.end
"""


def read_resistors(temp):
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"resistors_{temp}")
    if not os.path.isfile(path):
        raise FitError(f"no resistor table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    columns = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    columns["volts"] = [row[0] for row in rows]
    for name in ("r1", "r2b", "r3", "r3d"):
        if name not in columns:
            raise FitError(f"{path} has no column {name}")
        if not all(math.isfinite(value) and value > 0 for value in columns[name]):
            raise FitError(f"{path}: {name} is not a positive resistance everywhere")
    return columns


def core_deck():
    """VA and VB forced, VB = VA + offset, and VA swept to where both legs carry the same current."""
    temps = " ".join(str(temp) for temp in BLOCK_TEMPS)
    offsets = " ".join(f"{offset:g}" for offset in OFFSETS)
    return deck_head("Arcrest core working point against temperature and amplifier offset") + f"""
vva va 0 dc 0.6
voffset offset 0 dc 0
evb vbforce va offset 0 1
vvb vbforce vb dc 0
vvref vref 0 dc 0.6
vvdet vdet 0 dc 0.6
xcore va vb vptat vref vdet vtap_hi vtap_lo 0 arcrest_core

.control
foreach temperature {temps}
  option temp=$temperature
  foreach vos {offsets}
    alter voffset dc = $vos
    setplot const
    destroy all
    let vop = -1
    let iop = -1
    let vptatop = -1
    let vtapop = -1
    let vtaplowop = -1

    * Coarse sweep, then 10 uV steps around the crossing
    dc vva 0.40 0.85 0.005
    let ib = i(vvb)
    let ia = -i(vva) - i(vvb)
    let legs = ia - ib
    meas dc vcoarse when legs=0 cross=last
    let lower = vcoarse - 1e-3
    let upper = vcoarse + 1e-3
    dc vva $&lower $&upper 10e-6
    let ib = i(vvb)
    let ia = -i(vva) - i(vvb)
    let legs = ia - ib
    meas dc vop when legs=0 cross=last
    meas dc iop find ib when legs=0 cross=last
    meas dc vptatop find v(vptat) when legs=0 cross=last
    meas dc vtapop find v(vtap_hi) when legs=0 cross=last
    meas dc vtaplowop find v(vtap_lo) when legs=0 cross=last
    echo "row core $temperature $vos $&vop $&iop $&vptatop $&vtapop $&vtaplowop"
  end
end
.endc
.end
"""


def sum_deck(points, nominal):
    """Legs at the core's working point: PG is swept to where M2 carries the core's leg current."""
    lines = [deck_head("Arcrest summing legs at the core's working point"), """
vsupply vdd 0 dc 1.2
vpg pg 0 dc 0.7
vva va 0 dc 0.6
vvb vb 0 dc 0.6
vvref vref 0 dc 0.6
vvdet vdet 0 dc 0.6
vvib ibias 0 dc 0.5
xsum vdd 0 pg va vb vref vdet ibias vdd arcrest_sum

* PG and VREF port capacitance at the nominal working point, on copies with their own sources
vpgac pgac 0 dc 0.7
vpgref pgref 0 dc 0.7
vrefac refac 0 dc 0.6
vvaac vaac 0 dc 0.6
vvbac vbac 0 dc 0.6
vvrefac vrefacfix 0 dc 0.6
vvdetac vdetac 0 dc 0.6
vvibac ibiasac 0 dc 0.5
xsumpg vdd 0 pgac vaac vbac vrefacfix vdetac ibiasac vdd arcrest_sum
xsumref vdd 0 pgref vaac vbac refac vdetac ibiasac vdd arcrest_sum

.control
"""]
    for point in points:
        lines.append(f"""option temp={point['temp']:g}
alter vsupply dc = {point['vdd']:.6f}
alter vva dc = {point['va']:.9f}
alter vvb dc = {point['vb']:.9f}
alter vvref dc = {point['vref']:.9f}
alter vvdet dc = {point['vdet']:.9f}
alter vvib dc = {point['vib']:.9f}
setplot const
destroy all
let pgop = -1
let im1 = -1
let im3 = -1
let im4 = -1
let im5 = -1
dc vpg {point['vdd'] - 0.8:.4f} {point['vdd'] - 0.2:.4f} 0.005
let im2 = i(vvb)
meas dc pgcoarse when im2={point['ib']:.6e} cross=last
let lower = pgcoarse - 3e-3
let upper = pgcoarse + 3e-3
dc vpg $&lower $&upper 20e-6
let im2 = i(vvb)
let leg1 = i(vva)
let leg3 = i(vvref)
let leg4 = i(vvib)
let leg5 = i(vvdet)
meas dc pgop when im2={point['ib']:.6e} cross=last
meas dc im1 find leg1 when im2={point['ib']:.6e} cross=last
meas dc im3 find leg3 when im2={point['ib']:.6e} cross=last
meas dc im4 find leg4 when im2={point['ib']:.6e} cross=last
meas dc im5 find leg5 when im2={point['ib']:.6e} cross=last
echo "row sum {point['temp']:g} {point['vdd']:g} $&pgop $&im1 $&im3 $&im4 $&im5"
""")
    lines.append(f"""option temp={nominal['temp']:g}
alter vsupply dc = {nominal['vdd']:.6f}
alter vpgac dc = {nominal['pg']:.9f}
alter vpgref dc = {nominal['pg']:.9f}
alter vvaac dc = {nominal['va']:.9f}
alter vvbac dc = {nominal['vb']:.9f}
alter vvrefac dc = {nominal['vref']:.9f}
alter vrefac dc = {nominal['vref']:.9f}
alter vvdetac dc = {nominal['vdet']:.9f}
alter vvibac dc = {nominal['vib']:.9f}
alter vva dc = {nominal['va']:.9f}
alter vvb dc = {nominal['vb']:.9f}
alter vvref dc = {nominal['vref']:.9f}
alter vvdet dc = {nominal['vdet']:.9f}
alter vvib dc = {nominal['vib']:.9f}
alter vpgac ac = 1
alter vrefac ac = 0

* M4 and M5 current against PG, for the start-up bench
setplot const
destroy all
dc vpg {nominal['vdd'] - 0.9:.4f} {nominal['vdd']:.4f} 0.01
let leg4 = i(vvib)
let leg5 = i(vvdet)
let gate = v(pg)
let count = length(leg5)
let index = 0
while index < count
  let gateat = gate[index]
  let bias = leg4[index]
  let detect = leg5[index]
  echo "row startlegs $&gateat $&bias $&detect"
  let index = index + 1
end

setplot const
destroy all
ac lin 1 100k 100k
let cpg = -imag(i(vpgac)) / (2 * pi * 100e3)
echo "row sumpg $&cpg"
alter vpgac ac = 0
alter vrefac ac = 1
ac lin 1 10k 10k
let cref = -imag(i(vrefac)) / (2 * pi * 10e3)
echo "row sumref $&cref"
.endc
.end
""")
    return "".join(lines)


def amp_point(point):
    """Temperature, supply, VA and bias current of one working point of the amplifier deck."""
    return f"""option temp={point['temp']:g}
alter vsupply dc = {point['vdd']:.6f}
alter vinn dc = {point['va']:.9f}
alter ibias dc = {point['im4']:.6e}
alter ibiasheld dc = {point['im4']:.6e}
alter voutac dc = {(point['vdd'] + point['pg']) / 2:.6f}
"""


def amp_deck(points, nominal):
    """Amplifier with INN at VA: the input difference is swept to where OUT gives the legs' PG."""
    lines = [deck_head("Arcrest error amplifier offset at the legs' PG"), """
vsupply vdd 0 dc 1.2
vhold hold 0 dc 0
vinn inn 0 dc 0.6
vdiff inp inn dc 0
ibias vdd ibias dc 0.9u
xamp vdd 0 inp inn out ibias vdd hold arcrest_amp

* OUT capacitance and sink current while HOLD keeps the output stage off, as during start-up
ibiasheld vdd ibiasheld dc 0.9u
voutac outac 0 dc 0.9 ac 1
xampheld vdd 0 inn inn outac ibiasheld vdd vdd arcrest_amp

* MILLER is tied to DC only through RZ, so a 1 TOhm shunt on every node keeps the
* operating point off a singular matrix, as in bench/amp_gain.spice.
.option rshunt=1e12

.control
"""]
    for point in points:
        lines.append(amp_point(point) + f"""setplot const
destroy all
let vos = -1
let vibop = -1
dc vdiff -20e-3 20e-3 0.2e-3
meas dc voscoarse when v(out)={point['pg']:.9f} cross=last
let lower = voscoarse - 0.4e-3
let upper = voscoarse + 0.4e-3
dc vdiff $&lower $&upper 2e-6
meas dc vos when v(out)={point['pg']:.9f} cross=last
meas dc vibop find v(ibias) when v(out)={point['pg']:.9f} cross=last
echo "row amp {point['temp']:g} {point['vdd']:g} $&vos $&vibop"
""")
    lines.append(amp_point(nominal) + f"""alter vdiff dc = 0
setplot const
destroy all
op
let sink = -i(voutac) / {nominal['im4']:.6e}
echo "row ampsink $&sink"
ac lin 1 100k 100k
let cout = -imag(i(voutac)) / (2 * pi * 100e3)
echo "row ampac $&cout"
.endc
.end
""")
    return "".join(lines)


def start_deck(nominal, start_legs):
    """Start cell at the nominal working point: injector current, PG load, divider and a start.

    In the start, PG carries the legs' and the amplifier's capacitance and the amplifier's
    output sink, and VDET gets M5's current into R3D, each from its own block bench."""
    vdd = nominal["vdd"]
    midswing = (vdd + nominal["pg"]) / 2
    bias_table = ", ".join(f"{pg:.4f}, {bias * nominal['sink_ratio']:.6e}" for pg, bias, _ in start_legs)
    detect_table = ", ".join(f"{pg:.4f}, {detect:.6e}" for pg, _, detect in start_legs)
    return deck_head("Arcrest start cell at the nominal working point") + f"""
vsupply vdd 0 dc {vdd:.6f}
vinjoff injoff 0 dc 0
vtaphi taphi 0 dc {nominal['vtap_hi']:.9f}
vtaplo taplo 0 dc {nominal['vtap_lo']:.9f}
vvb vb 0 dc {nominal['vb']:.9f}

* Injector current and PG load halfway through the PG swing of a start, detector low
vvdet vdet 0 dc 0
vpg pg 0 dc {midswing:.6f} ac 1
xstart vdd 0 vdd injoff vdet taphi taplo vb pg hold ready arcrest_start

* Start from EN: the injector and the held amplifier's sink pull PG down, and M5 lifts
* VDET. The sink follows EN, because EN low turns the amplifier's bias off. The 1 GOhm pull-up stands for the legs' pull-up transistor, off once EN is high,
* and gives PG its DC path.
ven enstep 0 pwl(0 0 1u 0 1.001u {vdd:.6f})
cpgline pgline 0 {nominal['pg_cap']:.6e}
rpgline vdd pgline 1e9
bsink pgline 0 i = v(enstep) / {vdd:.6f} * pwl(v(pgline), {bias_table})
bleg5 0 vdetline i = pwl(v(pgline), {detect_table})
rdetline vdetline 0 {nominal['r3d']:.6e}
xemulated vdd 0 enstep injoff vdetline taphi taplo vb pgline holdline readyline arcrest_start

.save v(readyline) v(pgline) v(vdd) v(hold) v(ready) v(xstart.suptap) i(vpg)

.control
option temp={nominal['temp']:g}
op
let iinj = -i(vpg)
let holdop = v(hold)
let readyop = v(ready)
let divider = v(xstart.suptap) / v(vdd)
echo "row startop $&iinj $&holdop $&readyop $&divider"
ac lin 1 100k 100k
let cpg = -imag(i(vpg)) / (2 * pi * 100e3)
echo "row startac $&cpg"
let tpg = -1
let tready = -1
tran 2n 6u 0 10n
meas tran tpg when v(pgline)={nominal['pg']:.6f} fall=1
meas tran tready when v(readyline)={vdd / 2:.4f} rise=1
echo "row detect $&tpg $&tready"
.endc
.end
"""


# Whole reference

def grid_deck():
    temps = " ".join(str(temp) for temp in GRID_TEMPS)
    supply = ["0 0", "10u 1.2"]
    last = 1.2
    for vdd, _, read_to in GRID_READS:
        if vdd != last:
            supply.append(f"{read_to - 25:g}u {last:g}")
            supply.append(f"{read_to - 24:g}u {vdd:g}")
            last = vdd
    supply.append(f"{GRID_END_US:g}u {last:g}")
    enable = ["0 0", f"{EN_RISE_US:g}u 0", f"{EN_RISE_US + 0.01:g}u 1.2"] + supply[2:]
    reads = []
    checks = []
    for index, (vdd, read_from, read_to) in enumerate(GRID_READS):
        reads.append(f"  let vref{index} = -1\n  let ready{index} = -1\n  let supply{index} = -1")
        checks.append(f"""  meas tran vref{index} avg v(vref) from={read_from:g}u to={read_to:g}u
  meas tran ready{index} find v(ready) at={read_to:g}u
  meas tran supply{index} find v(vdd) at={read_to:g}u
  echo "row grid $temperature {vdd:g} $&vref{index} $&ready{index} $&supply{index}\"""")
    return f"""* Arcrest whole reference over temperature and supply

.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {os.path.join(ROOT, 'spice', 'arcrest.spice')}

* Supply ramp, then a step to each supply of the grid through the rail's 1 Ohm
vsup supply 0 pwl({' '.join(supply)})
rsup supply vdd 1

* EN rises after the supply and follows it, other inputs low, each through 1 kOhm
ven ensrc 0 pwl({' '.join(enable)})
ren ensrc en 1k
rinjoff injoff 0 1k
rsptat sptat 0 1k
rsvbe svbe 0 1k
rsvref svref 0 1k

xdut vdd 0 en injoff sptat svbe svref vref ready test arcrest

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

* Each temperature takes its own start-up transient, because the DC solver is not
* trusted here (bench/tempco.spice). Steps of at most 0.25 us, as in that bench.
.save v(vref) v(ready) v(vdd)

.control
foreach temperature {temps}
  option temp=$temperature
  setplot const
  destroy all
{chr(10).join(reads)}
  let tready = -1
  let tend = -1
  tran 0.25u {GRID_END_US:g}u 0 0.25u
  let tend = time[length(time) - 1]
  meas tran tready when v(ready)=0.6 rise=1
{chr(10).join(checks)}
  echo "row start $temperature $&tready $&tend"
end
.endc
.end
"""


# Model in Icarus

def model_bench(corner):
    """Icarus bench that drives the model through the grid's own supply and EN sequence."""
    temps = ", ".join(f"{temp:.1f}" for temp in GRID_TEMPS)
    steps = ["      ramp(origin, origin + 10000, 0.0, 1.2);",
             f"      wait_until(origin + {EN_RISE_US * 1000:.0f});",
             "      en = 1;",
             "      start_ns = $realtime;"]
    last = 1.2
    for vdd, read_from, read_to in GRID_READS:
        if vdd != last:
            step_at = (read_to - 25) * 1000
            steps.append(f"      ramp(origin + {step_at:.0f}, origin + {step_at + 1000:.0f}, {last}, {vdd});")
            last = vdd
        steps.append(f"      read_window(origin + {read_from * 1000:.0f}, origin + {read_to * 1000:.0f}, "
                     f"temperature, {vdd});")
    sequence = "\n".join(steps)
    return f"""`timescale 1ns/1ps
module model_grid;
  real vdd, temp_c, vref;
  logic en, inj_off, ready;
  real temperatures [0:{len(GRID_TEMPS) - 1}] = '{{{temps}}};
  real start_ns, ready_ns;

  arcrest_model #(
`include "model/corner_{corner}.svh"
  ) part (.vdd(vdd), .temp_c(temp_c), .en(en), .inj_off(inj_off), .vref(vref), .ready(ready));

  task automatic wait_until(input real at_ns);
    if (at_ns > $realtime) #(at_ns - $realtime);
  endtask

  task automatic ramp(input real from_ns, input real to_ns, input real begin_v, input real end_v);
    integer count;
    wait_until(from_ns);
    count = 0;
    while ($realtime < to_ns && count < 100000) begin
      vdd = begin_v + (end_v - begin_v) * ($realtime - from_ns) / (to_ns - from_ns);
      #10;
      count = count + 1;
    end
    vdd = end_v;
  endtask

  task automatic read_window(input real from_ns, input real to_ns, input real temperature, input real supply);
    real total;
    integer count;
    wait_until(from_ns);
    total = 0.0;
    count = 0;
    while ($realtime < to_ns && count < 100000) begin
      total = total + vref;
      count = count + 1;
      #10;
    end
    $display("row model %0.1f %0.3f %0.9f %0d %0.9f", temperature, supply, total / count, ready, vdd);
  endtask

  task automatic run_temperature(input real temperature);
    real origin;
    origin = $realtime;
    temp_c = temperature;
    en = 0;
    vdd = 0.0;
    ready_ns = -1.0;
{sequence}
    $display("row modelstart %0.1f %0.3f", temperature, ready_ns);
    en = 0;
    vdd = 0.0;
    #20000;
  endtask

  always @(posedge ready) ready_ns = $realtime - start_ns;

  initial begin
    inj_off = 0;
    for (int index = 0; index < {len(GRID_TEMPS)}; index++) run_temperature(temperatures[index]);
    $finish;
  end
endmodule
"""


# Fit

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise FitError(f"{name} is not set; run this through signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    began = time.time()
    say(f"model fit at corner {corner} in {work}")

    # Resistor strings and core working point
    say("core: resistor strings and working point")
    resistor_rows = run_ngspice("core_resistors", core_resistor_deck())
    core_rows = run_ngspice("core", core_deck())
    (core_cref,), = expect(resistor_rows, "coreac", 1)
    resistors = {temp: read_resistors(temp) for temp in BLOCK_TEMPS}
    core = {}
    for temp, offset, va, ib, vptat, vtap, vtap_low in expect(core_rows, "core",
                                                              len(BLOCK_TEMPS) * len(OFFSETS)):
        if not (0.3 < va < 0.9 and 0.5e-6 < ib < 20e-6 and 0.0 < vptat < 0.2):
            raise FitError(f"core at {temp:g} C, offset {offset * 1e3:g} mV: no working point "
                           f"(VA {va} V, leg {ib} A, VPTAT {vptat} V)")
        core[(round(temp), offset)] = {"va": va, "ib": ib, "vptat": vptat, "vtap": vtap, "vtap_low": vtap_low}

    def core_at(temp, vos):
        """Core working point at an amplifier offset, linear between the two offsets swept."""
        low, high = core[(temp, OFFSETS[0])], core[(temp, OFFSETS[1])]
        share = (vos - OFFSETS[0]) / (OFFSETS[1] - OFFSETS[0])
        point = {name: low[name] + share * (high[name] - low[name]) for name in low}
        point["vb"] = point["va"] + vos
        return point

    def resistance(temp, name, volts):
        table = resistors[temp]
        return interpolate(table["volts"], table[name], volts)

    for temp in (BLOCK_TEMPS[0], round(TEMP_NOM), BLOCK_TEMPS[-1]):
        point = core[(temp, 0.0)]
        say(f"  core at {temp} C, no offset: VA {point['va']:.6f} V, VPTAT {point['vptat']:.6f} V, "
            f"leg {point['ib'] * 1e6:.4f} uA")

    # Legs and amplifier, twice: the second pass takes the amplifier's offset into the core
    points = [(temp, vdd) for temp in BLOCK_TEMPS for vdd in SUPPLIES]
    offsets = {point: 0.0 for point in points}
    bias_volts = {point: 0.5 for point in points}
    legs = {}
    for attempt in (1, 2):
        say(f"legs and amplifier, pass {attempt}")
        targets = []
        for temp, vdd in points:
            working = core_at(temp, offsets[(temp, vdd)])
            current = working["ib"]
            vref = resistance(temp, "r3", 0.6) * current * legs.get((temp, vdd), {}).get("ratio", 1.0)
            vdet = resistance(temp, "r3d", 0.6) * current / 4
            targets.append({"temp": temp, "vdd": vdd, "va": working["va"], "vb": working["vb"],
                            "ib": current, "vref": vref, "vdet": vdet, "vib": bias_volts[(temp, vdd)]})
        nominal = dict(next(target for target in targets
                            if target["temp"] == round(TEMP_NOM) and target["vdd"] == VDD_NOM))
        nominal["pg"] = legs.get((round(TEMP_NOM), VDD_NOM), {}).get("pg", VDD_NOM - 0.5)
        rows = run_ngspice(f"legs{attempt}", sum_deck(targets, nominal))
        start_legs = rows.get("startlegs", [])
        if len(start_legs) < 20 or any(len(entry) != 3 for entry in start_legs):
            raise FitError("legs: no table of M4 and M5 current against PG")
        (cpg_legs,), = expect(rows, "sumpg", 1)
        (cref_legs,), = expect(rows, "sumref", 1)
        for target, (temp, vdd, pg, im1, im3, im4, im5) in zip(targets, expect(rows, "sum", len(targets))):
            if not (0.2 < vdd - pg < 0.8 and min(im1, im3, im4, im5) > 0):
                raise FitError(f"legs at {temp:g} C, {vdd:g} V: no PG gives the core's leg current "
                               f"(PG {pg} V, M1 {im1} A, M3 {im3} A)")
            legs[(round(temp), vdd)] = {"pg": pg, "ratio": im3 / target["ib"], "im4": im4, "im5": im5,
                                        "vref": target["vref"]}
        amp_points = [dict(target, pg=legs[(target["temp"], target["vdd"])]["pg"],
                           im4=legs[(target["temp"], target["vdd"])]["im4"]) for target in targets]
        amp_nominal = next(point for point in amp_points
                           if point["temp"] == round(TEMP_NOM) and point["vdd"] == VDD_NOM)
        rows = run_ngspice(f"amp{attempt}", amp_deck(amp_points, amp_nominal))
        (cpg_amp,), = expect(rows, "ampac", 1)
        (sink_ratio,), = expect(rows, "ampsink", 1)
        for point, (temp, vdd, vos, vib) in zip(amp_points, expect(rows, "amp", len(amp_points))):
            if abs(vos) > OFFSET_LIMIT or not 0.2 < vib < vdd:
                raise FitError(f"amplifier at {temp:g} C, {vdd:g} V: offset {vos * 1e3} mV, IBIAS {vib} V, "
                               f"outside the {OFFSET_LIMIT * 1e3:g} mV that the core bench covers")
            offsets[(round(temp), vdd)] = vos
            bias_volts[(round(temp), vdd)] = vib
        say(f"  offset at {TEMP_NOM:g} C, {VDD_NOM:g} V: {offsets[(round(TEMP_NOM), VDD_NOM)] * 1e3:.4f} mV, "
            f"PG {legs[(round(TEMP_NOM), VDD_NOM)]['pg']:.4f} V")

    # Start cell at the nominal working point
    say("start cell: injector, PG load, supply divider and detector delay")
    working = core_at(round(TEMP_NOM), offsets[(round(TEMP_NOM), VDD_NOM)])
    nominal_legs = legs[(round(TEMP_NOM), VDD_NOM)]
    start_point = {"temp": TEMP_NOM, "vdd": VDD_NOM, "pg": nominal_legs["pg"], "vb": working["vb"],
                   "vtap_hi": working["vtap"], "vtap_lo": working["vtap_low"],
                   "pg_cap": cpg_legs + cpg_amp, "r3d": resistance(round(TEMP_NOM), "r3d", 0.6),
                   "sink_ratio": sink_ratio}
    rows = run_ngspice("start", start_deck(start_point, start_legs))
    (inject, hold, ready, divider), = expect(rows, "startop", 1)
    (cpg_start,), = expect(rows, "startac", 1)
    (pg_crossing, ready_rise), = expect(rows, "detect", 1)
    if inject <= 0 or hold < VDD_NOM / 2 or ready > VDD_NOM / 2:
        raise FitError(f"start cell: the injector is not acting with VDET low "
                       f"(current {inject} A, HOLD {hold} V, READY {ready} V)")
    if not 1e-6 < pg_crossing < ready_rise:
        raise FitError(f"start cell: no start (PG at its working level at {pg_crossing} s, "
                       f"READY at {ready_rise} s)")
    # PG falls by the legs' VSG at an average current, then the detector sets READY
    pg_cap = cpg_legs + cpg_amp + cpg_start
    leg_vsg = VDD_NOM - nominal_legs["pg"]
    pull_down = pg_cap * leg_vsg / (pg_crossing - 1.0005e-6)
    detect_s = ready_rise - pg_crossing
    say(f"  injector alone {inject * 1e6:.3f} uA, average pull-down {pull_down * 1e6:.3f} uA, "
        f"PG line {pg_cap * 1e12:.3f} pF, READY {(ready_rise - 1.0005e-6) * 1e6:.3f} us after EN")

    # Block VREF at every point: the core's leg current through M3's share into R3
    block_vref = {}
    for temp, vdd in points:
        working = core_at(temp, offsets[(temp, vdd)])
        share = legs[(temp, vdd)]["ratio"]
        vref = share * working["ib"] * resistance(temp, "r3", legs[(temp, vdd)]["vref"])
        block_vref[(temp, vdd)] = vref

    say("block VREF (V) at " + ", ".join(f"{vdd:g}" for vdd in SUPPLIES) + " V:")
    for temp in BLOCK_TEMPS:
        say(f"  {temp:4d} C: " + "  ".join(f"{block_vref[(temp, vdd)]:.6f}" for vdd in SUPPLIES)
            + f"  (offset {offsets[(temp, VDD_NOM)] * 1e3:+.4f} mV, M3/M2 {legs[(temp, VDD_NOM)]['ratio']:.6f})")

    # Fit the model's parameters at the nominal supply
    nominal_points = [(temp, VDD_NOM) for temp in BLOCK_TEMPS]
    tnom = TEMP_NOM + KELVIN
    vbe_basis, vbe_values, nf_basis, nf_values = [], [], [], []
    vos_basis, vos_values, ratio_basis, ratio_values = [], [], [], []
    for temp, vdd in nominal_points:
        working = core_at(temp, offsets[(temp, vdd)])
        kelvin = temp + KELVIN
        vbe_basis.append([1 - kelvin / tnom, kelvin / tnom, -thermal_voltage(temp) * math.log(kelvin / tnom)])
        vbe_values.append(working["va"])
        delta = temp - TEMP_NOM
        nf_basis.append([1.0, delta, delta * delta])
        nf_values.append((working["vptat"] - offsets[(temp, vdd)]) / (thermal_voltage(temp) * math.log(8)))
        vos_basis.append([1.0, delta, delta * delta])
        vos_values.append(offsets[(temp, vdd)])
        ratio_basis.append([1.0, delta, delta * delta])
        ratio_values.append(legs[(temp, vdd)]["ratio"])
    vg0, vbe1, eta = least_squares(vbe_basis, vbe_values)
    nf0, nf_tc1, nf_tc2 = least_squares(nf_basis, nf_values)
    vos0, vos_tc1, vos_tc2 = least_squares(vos_basis, vos_values)
    leg0, leg_tc, leg_tc2 = least_squares(ratio_basis, ratio_values)

    nominal_working = core_at(round(TEMP_NOM), offsets[(round(TEMP_NOM), VDD_NOM)])
    nominal_vref = block_vref[(round(TEMP_NOM), VDD_NOM)]
    r3_nominal = resistance(round(TEMP_NOM), "r3", nominal_vref)
    r1_nominal = resistance(round(TEMP_NOM), "r1", nominal_working["vptat"])
    r2_nominal = resistance(round(TEMP_NOM), "r2b", nominal_working["vb"])
    r3_basis, r3_values = [], []
    for temp in BLOCK_TEMPS:
        delta = temp - TEMP_NOM
        r3_basis.append([1.0, delta, delta * delta])
        r3_values.append(resistance(temp, "r3", nominal_vref) / r3_nominal)
    _, r_tc1, r_tc2 = least_squares(r3_basis, r3_values)

    # Q2's collector-substrate leakage, seen on VB as a conductance beside R2B
    leak_basis, leak_values = [], []
    for temp in BLOCK_TEMPS:
        working = core_at(temp, offsets[(temp, VDD_NOM)])
        r3_hot = resistance(temp, "r3", nominal_vref)
        r3_r2_hot = r3_hot / resistance(temp, "r2b", working["vb"])
        leak_basis.append([junction_law(temp, TEMP_NOM, SILICON_GAP_V)])
        leak_values.append(working["vb"] * (r3_r2_hot - r3_nominal / r2_nominal) / r3_hot)
    sub_leak, = least_squares(leak_basis, leak_values)

    # Line: a slope and a curvature, each moving with temperature
    line_basis, line_values = [], []
    for temp, vdd in points:
        step = vdd - VDD_NOM
        line_basis.append([step, step * (temp - TEMP_NOM), step * step, step * step * (temp - TEMP_NOM)])
        line_values.append(block_vref[(temp, vdd)] - block_vref[(temp, VDD_NOM)])
    line, line_tc, line_curv, line_curv_tc = least_squares(line_basis, line_values)

    parameters = {
        "temp_nom_c": TEMP_NOM,
        "vdd_nom_v": VDD_NOM,
        "vbe1_v": vbe1,
        "vg0_v": vg0,
        "vbe1_eta": eta,
        "nf": nf0,
        "nf_tc1": nf_tc1,
        "nf_tc2": nf_tc2,
        "area_ratio": 8.0,
        "r3_r1": r3_nominal / r1_nominal,
        "r3_r2": r3_nominal / r2_nominal,
        "r3_ohm": r3_nominal,
        "r_tc1": r_tc1,
        "r_tc2": r_tc2,
        "sub_leak_a": sub_leak,
        "sub_leak_eg_v": SILICON_GAP_V,
        "leg_ratio": leg0,
        "leg_tc": leg_tc,
        "leg_tc2": leg_tc2,
        "vos_v": vos0,
        "vos_tc1": vos_tc1,
        "vos_tc2": vos_tc2,
        "line_v_per_v": line,
        "line_tc": line_tc,
        "line_curv": line_curv,
        "line_curv_tc": line_curv_tc,
        "cref_f": cref_legs + core_cref,
        "vdd_min_ratio": core[(round(TEMP_NOM), 0.0)]["vtap"] / core[(round(TEMP_NOM), 0.0)]["va"] / divider,
        "pg_cap_f": pg_cap,
        "leg_vsg_v": leg_vsg,
        "inj_a": pull_down,
        "detect_ns": detect_s * 1e9,
    }

    # Residual of each equation, in mV at VREF
    say("fit residuals at VREF (mV): VBE1, delta VBE, offset, M3/M2")
    for index, (temp, vdd) in enumerate(nominal_points):
        delta = temp - TEMP_NOM
        vbe_fit = sum(c * b for c, b in zip((vg0, vbe1, eta), vbe_basis[index]))
        nf_fit = nf0 + nf_tc1 * delta + nf_tc2 * delta * delta
        vos_fit = vos0 + vos_tc1 * delta + vos_tc2 * delta * delta
        leg_fit = leg0 + leg_tc * delta + leg_tc2 * delta * delta
        terms = [(vbe_fit - vbe_values[index]) * r3_nominal / r2_nominal,
                 (nf_fit - nf_values[index]) * thermal_voltage(temp) * math.log(8)
                 * r3_nominal / r1_nominal,
                 (vos_fit - vos_values[index]) * (r3_nominal / r1_nominal + r3_nominal / r2_nominal),
                 (leg_fit - ratio_values[index]) * block_vref[(temp, vdd)]]
        say(f"  {temp:4d} C: " + "  ".join(f"{term * 1e3:+.4f}" for term in terms))

    # Check the fitted equations against the block VREF
    fit_error = max(abs(model_vref(parameters, temp, vdd) - block_vref[(temp, vdd)]) for temp, vdd in points)
    say("fitted parameters:")
    for name, value in parameters.items():
        say(f"  {name}: {value:.9g}")

    write_corner(corner, parameters)

    # Fitted model over the grid in Icarus
    say("model: Icarus over the grid")
    bench = os.path.join(work, "model_grid.sv")
    with open(bench, "w") as handle:
        handle.write(model_bench(corner))
    compiled = os.path.join(work, "model_grid.vvp")
    for command in (["iverilog", "-g2012", "-I", ROOT, "-o", compiled, MODEL, bench],
                    ["vvp", "-n", compiled]):
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise FitError(f"{command[0]} is not installed")
        with open(os.path.join(work, "icarus.log"), "a") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise FitError(f"{' '.join(command[:2])} failed: {(result.stdout + result.stderr).strip()[:400]}")
    model_rows = {}
    model_start = {}
    for line_text in result.stdout.splitlines():
        match = ROW_PATTERN.match(line_text.strip())
        if not match:
            continue
        try:
            fields = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise FitError(f"model: unreadable line '{line_text.strip()}'")
        if match.group(1) == "model":
            temp, vdd, vref, ready_bit, supply = fields
            if ready_bit != 1 or abs(supply - vdd) > 1e-9:
                raise FitError(f"model at {temp:g} C, {vdd:g} V: READY is {ready_bit:g}, supply {supply} V")
            model_rows[(round(temp), round(vdd, 3))] = vref
        elif match.group(1) == "modelstart":
            model_start[round(fields[0])] = fields[1]
    if len(model_rows) != len(GRID_TEMPS) * len(GRID_READS):
        raise FitError(f"model: {len(model_rows)} readings where {len(GRID_TEMPS) * len(GRID_READS)} "
                       "were expected")
    for temp in GRID_TEMPS:
        if abs(model_start.get(temp, -1.0) - start_delay_ns(parameters)) > 1.0:
            raise FitError(f"model at {temp} C: READY {model_start.get(temp)} ns after EN, "
                           f"where the start-up delay is {start_delay_ns(parameters):.1f} ns")

    # Whole reference over the same grid
    say(f"whole reference: start-up and supply steps at {', '.join(str(temp) for temp in GRID_TEMPS)} C")
    grid_rows = run_ngspice("grid", grid_deck())
    reference = {}
    for temp, vdd, vref, ready_volts, supply in expect(grid_rows, "grid", len(GRID_TEMPS) * len(GRID_READS)):
        if abs(supply - vdd) > 0.01:
            raise FitError(f"whole reference at {temp:g} C: supply {supply} V where {vdd} V was set")
        if ready_volts < 0.9 * vdd or not VREF_LOW < vref < VREF_HIGH:
            raise FitError(f"whole reference at {temp:g} C, {vdd:g} V is not in its working state "
                           f"(VREF {vref} V, READY {ready_volts} V)")
        reference[(round(temp), round(vdd, 3))] = vref
    starts = {}
    for temp, tready, tend in expect(grid_rows, "start", len(GRID_TEMPS)):
        if tend < GRID_END_US * 1e-6 * 0.999:
            raise FitError(f"whole reference at {temp:g} C: the transient stopped at {tend} s")
        if tready <= EN_RISE_US * 1e-6:
            raise FitError(f"whole reference at {temp:g} C: READY never rose after EN")
        starts[round(temp)] = tready - (EN_RISE_US + 0.005) * 1e-6

    # Compare
    say("model against the whole reference:")
    worst = 0.0
    for temp in GRID_TEMPS:
        for vdd, _, _ in GRID_READS:
            key = (temp, round(vdd, 3))
            difference = (model_rows[key] - reference[key]) * 1e3
            worst = max(worst, abs(difference))
            say(f"  {temp:4d} C {vdd:.2f} V: transistors {reference[key]:.6f} V, model {model_rows[key]:.6f} V, "
                f"difference {difference:+.3f} mV")
    nominal_key = (round(TEMP_NOM), VDD_NOM)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"finished in {time.time() - began:.0f} s")
    print(f"vref_err_mv = {worst:.4f}")
    print(f"fit_err_mv = {fit_error * 1e3:.4f}")
    print(f"vos_mv = {offsets[nominal_key] * 1e3:.4f}")
    print(f"tau_us = {parameters['r3_ohm'] * parameters['cref_f'] * 1e6:.4f}")
    print(f"start_delay_us = {start_delay_ns(parameters) / 1e3:.4f}")
    print(f"ready_delay_ref_us = {starts[round(TEMP_NOM)] * 1e6:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def junction_law(temp, temp_nom, gap_volts):
    """Junction leakage against its value at temp_nom: T cubed times the gap's Arrhenius factor."""
    kelvin, kelvin_nom = temp + KELVIN, temp_nom + KELVIN
    return (kelvin / kelvin_nom) ** 3 * math.exp(gap_volts / BOLTZMANN_Q * (1 / kelvin_nom - 1 / kelvin))


def start_delay_ns(parameters):
    return (parameters["pg_cap_f"] * parameters["leg_vsg_v"] / parameters["inj_a"] * 1e9
            + parameters["detect_ns"])


def model_vref(parameters, temp, vdd):
    """The model's settled VREF, the same equations as model/arcrest_model.sv."""
    p = parameters
    kelvin = temp + KELVIN
    tnom = p["temp_nom_c"] + KELVIN
    delta = temp - p["temp_nom_c"]
    vt = thermal_voltage(temp)
    vbe1 = p["vg0_v"] - (p["vg0_v"] - p["vbe1_v"]) * kelvin / tnom - p["vbe1_eta"] * vt * math.log(kelvin / tnom)
    dvbe = (p["nf"] + p["nf_tc1"] * delta + p["nf_tc2"] * delta * delta) * vt * math.log(p["area_ratio"])
    vos = p["vos_v"] + p["vos_tc1"] * delta + p["vos_tc2"] * delta * delta
    leg = p["leg_ratio"] + p["leg_tc"] * delta + p["leg_tc2"] * delta * delta
    r3 = p["r3_ohm"] * (1 + p["r_tc1"] * delta + p["r_tc2"] * delta * delta)
    leak = p["sub_leak_a"] * junction_law(temp, p["temp_nom_c"], p["sub_leak_eg_v"])
    vref = leg * (p["r3_r2"] * (vbe1 + vos) + p["r3_r1"] * (dvbe + vos) + r3 * leak)
    step = vdd - p["vdd_nom_v"]
    return (vref + (p["line_v_per_v"] + p["line_tc"] * delta) * step
            + (p["line_curv"] + p["line_curv_tc"] * delta) * step * step)


def write_corner(corner, parameters):
    path = os.path.join(ROOT, "model", f"corner_{corner}.svh")
    lines = [f"// Generated by model/fit.py at corner {corner} "
             f"(signoff sim signoff/arcrest.toml model --corner {corner}); do not edit"]
    entries = [f".{name}({value:.9g})" for name, value in parameters.items()]
    lines.append(",\n".join(entries))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    say(f"wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"error: {error}", flush=True)
        sys.exit(1)

